.subckt gain_switch vdd vss drp drn lg

* differential shunt across the drains
* The shunt is AC-coupled so that the switch sits at vss and gets the whole
* supply as vgs. At the drains' DC level (0.72 V at 1.08 V) an nmos would
* hardly turn on, and a pmos would need an inverted lg.
xgcp drp gcp cap_cmim w=34u l=34u ; 2 pF, 80 ohm at 1 GHz, bottom plate away from the drain
xgcn drn gcn cap_cmim w=34u l=34u ; same as xgcp
xgrp gcp gsp vss rppd w=4u l=0.5u ; the loads' width, so the ratio to RL holds over corners
xgrn gcn gsn vss rppd w=4u l=0.5u ; same as xgrp
xgsw gsp lg gsn vss sg13_lv_nmos w=5u l=0.13u ng=1 ; about 80 ohm on

* switch terminals held at vss
* Long nmos keepers, because a resistor would load the drains through the
* coupling capacitors in high gain (10 kohm cost 0.3 dB of gain).
xgkp gsp lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; about 0.3 Mohm
xgkn gsn lg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as xgkp

* weak pull-down, so an open lg gives high gain
xlg_pull lg vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 ; as the trim pins' pull-downs

* wire load estimates, bottom plates included
xwire_gcp gcp vss cparasitic c=14f
xwire_gcn gcn vss cparasitic c=14f
xwire_gsp gsp vss cparasitic c=1f
xwire_gsn gsn vss cparasitic c=1f
xwire_lg lg vss cparasitic c=5f

.ends gain_switch
