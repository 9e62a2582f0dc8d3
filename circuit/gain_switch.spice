.subckt gain_switch vdd vss drp drn lg

* differential shunt across the drains
* The shunt is AC-coupled so that the switch sits at vss and gets the whole
* supply as vgs. At the drains' DC level (0.72 V at 1.08 V) an nmos would
* hardly turn on, and a pmos would need an inverted lg. The capacitors alone
* set the shunt, because the switch's share of it sets the low-gain IIP3
* (5.2 dBm at tt with 124 ohm of switch in 290 ohm, 9.4 dBm with 31 ohm).
xgcp drp gcp cap_cmim w=34u l=34u ; 1.35 pF, 118 ohm at 1 GHz, bottom plate on the switch
xgcn drn gcn cap_cmim w=34u l=34u
xgrp gcp gsp vss rppd w=4u l=1.2u
xgrn gcn gsn vss rppd w=4u l=1.2u ; same as xgcp

* switch
* Two halves with drain and source exchanged, so that each side carries the
* same diffusion.
xgswa gsp lg gsn vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 31 ohm on for both halves, a tenth of the shunt
xgswb gsn lg gsp vss sg13_lv_nmos w=10u l=0.13u ng=2 ; same as xgswa

* keepers
* The keepers take the switch terminals to vss with lg high and leave them
* floating with lg low, where any level at or above vss keeps the switch off.
* A path that stays on would load the drains through the capacitors in high
* gain (10 kohm cost 0.3 dB of gain, a 0.15u/10u keeper on vdd 0.07 dB).
xgkp gsp lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size, carries no current
xgkn gsn lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as xgkp

* weak pull-down, so that an open lg gives high gain
xlg_pull lg vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; as the trim pins' pull-downs, about 1.4 uA at a high pin

* wire load estimates
* Each capacitor's Metal5 bottom plate adds about 11 fF to vss.
xwire_gcp gcp vss cparasitic c=14f
xwire_gsp gsp vss cparasitic c=1f
xwire_gcn gcn vss cparasitic c=14f
xwire_gsn gsn vss cparasitic c=1f
xwire_lg lg vss cparasitic c=5f

.ends gain_switch
