# Recorded runs

Each record is made by one make target from the project root. It names that target on its first line (`command: make ...`) and on its second line the commit it ran on (`commit: ...`), marked `with changes` when circuit, bench, layout, model or signoff files differed from that commit. The curves under `curves/` carry both in one comment line. Records of benches run through signoff use every block extracted from its drawing once `make layout` has built it (lna_core with wire resistance, the other blocks with wire capacitance and their fingers merged); records made before the blocks were drawn used the extracted core and the other blocks as schematic, as their commits show. The records of tools that build their own decks (coefficients, trim, operating point, cancellation) use the schematic. A record is rewritten whole by its target, failures included.

| record | target | contents |
|---|---|---|
| `coefficients/tt.txt` | `make coefficients` | G300, G030, G120 and G210 of the input pair device against overdrive, with the IM3 prediction of the common-gate half circuit (see `coefficients/README.md`) |
| `trim/tt.txt` | `make trim` | reference current, vb1, vb2, M1's vds, the follower output and the supply current at all eight trim codes, typical |
| `op/slow_hot.txt`, `op/slow_cold.txt`, `op/fast_cold.txt`, `op/fast_hot.txt` | `make operating-point` | the operating point of every MOS device at the other CI corners; typical is `doc/operating_point.rst` |
| `noise/slow_hot.txt` | `make noise-record` | output noise contributions at slow_hot, as terms of the noise factor, with the core extracted, so its devices and wiring carry the extracted netlist's names |
| `sweep/tt.txt` | `make sweep-record` | the two-tone sweep from -35 to -25 dBm at typical, with its post-script figures |
| `cpu/tt.txt` | `make cpu` | CPU time of each bench at typical, without mismatch samples |
| `crossings/record.txt` | `make crossings` | ac, noise, current, startup and loops at the seven crossings of `signoff/crossings/daunt.toml`, iip3 at the three where hot meets the low supply, the supply current at ff, 1.32 V and 85 C, and the reference current at 81 corners against the start-up window (`tools/reference_fit.tcl`) |
| `cancellation/tt.txt`, `cancellation/tt_without_shunts.txt` | `make cancellation` | two-tone IIP3 at the drains of lna_core alone against vb1, with ideal bias, floating and grounded port centre, with the common-mode shunts and without them |
| `cancellation/shunt_scan.txt` | `make shunt-scan` | drain IIP3 with the floating port from vb1 = 0.570 to 0.600 V for shunts of 1 to 4 pF, each on a copy of the core under `build/shunt_scan/` with the source inductor that resonates it (5.47 to 15.5 nH, and 9.6, 11 and 12.5 nH at 2 pF). The target fails when any run fails |
| `coefficients/tt_operating.txt`, `coefficients/tt_drawn.txt` | `make prediction` | the prediction of `coefficients/tt.txt` with M1 and M2 at 0.25 and 0.53 V, the drain voltages of the operating point, with the width rescaled and at the drawn 60 um |
| `port_gap/tt.txt` | `make port-gap` | IIP3 of the whole IP with the port's centre floating and grounded, and the gap |
| `trim_report/tt.txt` | `make trim-report` | IIP3 at the port and at the drains and the small-signal noise figure at all eight trim codes; the target fails while the largest IIP3 at the port lies at an end of the range |
| `parasitics/lna_core.txt` | `make parasitics` | wiring capacitance of the core's main nets and the resistance from each input port to its sources and from each coupling capacitor to its gates, from the core extracted with resistance |
