library (cases) {
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_buf_1) {
    pin (X) { direction : "output"; }
    pin (A) { direction : "input"; }
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
    }
    pin (Q_N) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_tielo) {
    pin (L_LO) {
      direction : "output";
    }
  }
}
