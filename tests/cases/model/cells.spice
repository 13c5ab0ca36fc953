.subckt demo VDDA VSSA A B
XM1 A B VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
XM2 B A VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ; comment kept
XR1 A B VSSA rppd w=0.5u l=10u
XC1 A VSSA cap_cmim w=5u l=5u
XBUF A B VDDA VSSA sg13g2_buf_1
XM3 A B VSSA VSSA sg13_lv_nmos w=1u l=1u mm_ok=1
.ends demo
