.subckt casc_bias vdd vss icasc vb2 en enb

* sense stack
* vb2 sits within 0.1 V of the supply at 1.08 V, where no current source keeps
* its saturation, so a pmos pass in triode drives vb2 and a loop sets its gate.
* The stack takes icasc from below at about 0.7 V, and whatever part of icasc
* the stack does not take turns through xcasc_turn and opens the pass.
xcasc_top icasc vb2 mid vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one cascode finger at the pair's density
xcasc_bottom mid vb2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drop at vgs = vb2 of vdsat1 + 60 mV, leaving the rest of the headroom to M2

* error path
xcasc_turn turn mid icasc icasc sg13_lv_pmos w=8u l=0.5u ng=1 ; own well, holds the top device's vds at its vsg of about 0.37 V
xcasc_diode turn turn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; carries the 2 uA surplus
xcasc_drive amp turn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; twice xcasc_diode

* pass
xcasc_mirror amp amp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; a quarter of the pass
* The loop-gain testbench injects its signal in series with the pass gate here.
vcasc_probe amp amp_gate dc 0
xcasc_pass vb2 amp_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; carries the load at 80 mV of vsd
xcasc_load vb2 vb2 vss vss sg13_lv_nmos w=1.5u l=10u ng=1 ; about 12 uA, the loop's only pull-down

* start-up
* With vb2 at zero the stack is off and mid floats, so xcasc_turn may not take
* icasc. xcasc_kick then lifts vb2 from icasc, and it is off once the loop runs
* because vb2 sits above icasc.
xcasc_kick vdd icasc vb2 vss sg13_lv_nmos w=4u l=0.5u ng=1 ; wide, so it lifts vb2 to within a threshold of icasc

* decoupling
xcasc_cap1 vb2 vss cap_cmim w=72u l=72u ; 7.8 pF, under the kit cell's 8 pF limit, bottom plate on vss
xcasc_cap2 vb2 vss cap_cmim w=72u l=72u ; same as xcasc_cap1, 500 ohm together at f2 - f1

* wire load estimates
xwire_mid mid vss cparasitic c=2f
xwire_turn turn vss cparasitic c=2f
xwire_amp amp vss cparasitic c=3f

* power-down
xoff_amp amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass off
xoff_vb2 vb2 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties 15.6 pF within 0.1 us

.ends casc_bias
