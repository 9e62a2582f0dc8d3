.subckt gain_switch vdd vss drp drn lg

* differential shunt across the drains
* The shunt is AC-coupled so that the switch sits at vss and gets the whole
* supply as vgs. At the drains' DC level (0.72 V at 1.08 V) an nmos would
* hardly turn on, and a pmos would need an inverted lg.
xgcp drp gcp cap_cmim w=34u l=34u ; 1.73 pF, 92 ohm at 1 GHz, bottom plate away from the drain
xgcn drn gcn cap_cmim w=34u l=34u ; same as xgcp
xgrp gcp gsp vss rppd w=4u l=1.2u ; 95 ohm at the loads' width, so the step follows RL over corners
xgrn gcn gsn vss rppd w=4u l=1.2u ; same as xgrp

* switch
* Two halves with drain and source exchanged, so that each side carries the
* same diffusion. The gate is fed through xggate, so that it follows the
* terminals' common mode at RF and vgs stays put.
xgswa gsp gsg gsn vss sg13_lv_nmos w=15u l=0.13u ng=3 ; 21 ohm on for both halves, under a tenth of the shunt
xgswb gsn gsg gsp vss sg13_lv_nmos w=15u l=0.13u ng=3 ; same as xgswa
xggate lg gsg vss rppd w=0.5u l=40u ; 20 kohm, under 1 ns with the switch's gate

* terminal bias
* With lg low the switch terminals follow the drains' DC level through these,
* so the switch sits at about -0.75 V of vgs and stays off at the negative
* peaks of a large swing. Left floating, leakage and the charge of the last
* lg edge took them to or below vss, where the switch conducted first.
xgbp drp gsp vss rhigh w=0.5u l=37u ; 100 kohm, across the shunt so it adds no load in high gain
xgbn drn gsn vss rhigh w=0.5u l=37u ; same as xgbp

* keepers
* The keepers take the switch terminals to vss with lg high, against about
* 8 uA from xgbp and xgbn.
xgkp gsp lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size, about 30 mV at 8 uA
xgkn gsn lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as xgkp

* weak pull-down, so that an open lg gives high gain
xlg_pull lg vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; as the trim pins' pull-downs, about 2.3 uA at a high pin

.ends gain_switch
