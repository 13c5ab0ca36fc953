* startup: kick for the bias loop, released once the loop runs
.subckt startup VDDA VSSA PD PDB PBIAS KICK DRIVE

* loop-current sense
* Two copies outrun the sink once the loop runs, so KG rises to VDDA and the kick stops.
XPS1 KG PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit
XPS2 KG PBIAS VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1 ; loop unit
* The kick is released at about half the running loop current. Released earlier, the
* loop crept up to its operating point over some 50 us.
XNS KG PDB VSSA VSSA sg13_lv_nmos w=0.15u l=40u ng=1   ; pull-down, 0.5 to 0.6 uA against two copies

* kick
* The loop has two dead states: with the pair gate high it still waits for the triode
* gate, which only the loop's own current can lift. So both get a kick.
XPK KICK KG VDDA VDDA sg13_lv_pmos w=0.5u l=5u ng=1    ; W/L 0.1, a few uA only while KG is low
XPKD DRIVE KG VDDA VDDA sg13_lv_pmos w=0.5u l=5u ng=1  ; into the triode gate diode

* power-down
XPH KG PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  ; holds the kick off

* wire load estimates
CW_KG KG VSSA 3f
.ends startup
