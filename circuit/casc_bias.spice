.subckt casc_bias vdd vss vb1 vb2 en enb

* load replica stack
* One finger of each pair device under a sixteen-times load copy, so the top
* node follows the drains over trim, corner and temperature. vb2 is set from
* that drop, which leaves M2 its turn device's vsg and M1 the rest.
xcasc_load vdd top vss rppd w=1u l=22.5u ; sixteen times RL, less the turn device's share
xcasc_top top vb2 mid vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one cascode finger
xcasc_bottom mid vb1 vss vss sg13_lv_nmos w=3.75u l=0.13u ng=1 ; one input pair finger at its own vb1

* error path
xcasc_turn turn mid top top sg13_lv_pmos w=8u l=0.5u ng=1 ; own well, holds the replica cascode's vds at its vsg
xcasc_diode turn turn vss vss sg13_lv_nmos w=1u l=1u ng=1 ; carries the surplus
xcasc_drive amp turn vss vss sg13_lv_nmos w=2u l=1u ng=2 ; twice xcasc_diode

* pass
xcasc_mirror amp amp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; a quarter of the pass
* The loop-gain testbench injects its signal in series with the pass gate here.
vcasc_probe amp amp_gate dc 0
xcasc_pass vb2 amp_gate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; carries the load at 80 mV of vsd
xcasc_sink vb2 vb2 vss vss sg13_lv_nmos w=1.5u l=10u ng=1 ; about 12 uA, the loop's only pull-down

* decoupling
xcasc_cap1 vb2 vss cap_cmim w=72u l=72u ; 7.8 pF, under the kit cell's 8 pF limit, bottom plate on vss
xcasc_cap2 vb2 vss cap_cmim w=72u l=72u ; same as xcasc_cap1, 500 ohm together at f2 - f1

* wire load estimates
xwire_top top vss cparasitic c=3f
xwire_mid mid vss cparasitic c=2f
xwire_turn turn vss cparasitic c=2f
xwire_amp amp vss cparasitic c=3f

* power-down
xoff_amp amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; pass off
xoff_mid mid en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; turn device off, or the replica load keeps drawing through it
xoff_vb2 vb2 enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties 15.6 pF within 0.1 us

.ends casc_bias
