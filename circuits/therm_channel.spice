* therm_channel: the analog channel, leaves wired together
.subckt therm_channel VDDA VSSA PD VTH FLAG VPTAT VOUT OT_RAW

* power-down inverse
XPDB PDB PD VDDA VSSA sg13g2_inv_1

* bias and core
XSTART VDDA VSSA PD PDB PBIAS KICK DRIVE startup
XBIAS VDDA VSSA PD PDB PBIAS KICK KICK DRIVE ptat_bias
XCORE VDDA VSSA PBIAS DRIVE VPTAT G1 G2 G3 G4 G1 G2 G3 G4 ptat_core

* output stages
XBUF VDDA VSSA PD PDB PBIAS VPTAT VOUT VOUT buffer
XCOMP VDDA VSSA PD PDB PBIAS VPTAT VTH FLAG OT_RAW comparator

* wire load estimates
CW_PDB PDB VSSA 10f
CW_PBIAS PBIAS VSSA 30f
CW_KICK KICK VSSA 5f
CW_DRIVE DRIVE VSSA 5f
CW_VPTAT VPTAT VSSA 20f
.ends therm_channel
