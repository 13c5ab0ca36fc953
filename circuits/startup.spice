* startup: kick for the bias loop, released once the loop runs
.subckt startup VDDA VSSA PD PDB PBIAS KICK DRIVE
* PD and KICK are not used. The kick pulls the gate line PBIAS, so every copy and the
* triode gate come up together.

* loop-current sense
XPS SN PBIAS VDDA VDDA sg13_lv_pmos w=2u l=12u ng=1 m=2 ; two units against XNR
XNR SN PDB NR VSSA sg13_lv_nmos w=0.15u l=40u ng=1      ; reference, two long devices in series
XNR2 NR PDB VSSA VSSA sg13_lv_nmos w=0.15u l=40u ng=1   ; in series with XNR
XPI KG SN VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1       ; inverter, KG high while the sense is low
XNI KG SN VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1       ; inverter pull-down

* kick
* The source sits on DRIVE, so once the loop runs the kick device sees minus DRIVE
* as its VGS and leaks nothing into the loop. Its current lifts DRIVE on the way.
XNK PBIAS KG DRIVE VSSA sg13_lv_nmos w=0.3u l=8u ng=1   ; long, leaks a few nA across the supply in power-down at ff and 150 C

* power-down
XPH SN PDB VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1      ; holds the sense high, so the kick stays off

* wire load estimates
CW_SN SN VSSA 3f
CW_KG KG VSSA 3f
.ends startup
