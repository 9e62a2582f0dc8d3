# Recorded runs

Each record is made by one make target from the project root, on the schematic, and names that target on its first line. A record is rewritten whole by its target, failures included.

| record | target | contents |
|---|---|---|
| `coefficients/tt.txt` | `make coefficients` | G300, G030, G120 and G210 of the input pair device against overdrive, with the IM3 prediction of the common-gate half circuit (see `coefficients/README.md`) |
| `trim/tt.txt` | `make trim` | reference current, vb1, vb2, M1's vds, the follower output and the supply current at all eight trim codes, typical |
| `op/slow_hot.txt`, `op/slow_cold.txt`, `op/fast_cold.txt` | `make operating-point` | the operating point of every MOS device at the other CI corners; typical is `doc/operating_point.rst` |
| `noise/slow_hot.txt` | `make noise-record` | output noise contributions at slow_hot, as terms of the noise factor |
| `sweep/tt.txt` | `make sweep-record` | the two-tone sweep from -35 to -25 dBm at typical, with its post-script figures |
| `cpu/tt.txt` | `make cpu` | CPU time of each bench at typical, without mismatch samples |
| `crossings/record.txt` | `make crossings` | ac, noise, current and startup at the seven crossings of `signoff/crossings/daunt.toml`, iip3 at the three where hot meets the low supply, the supply current at ff, 1.32 V and 85 C, and the reference current at 81 corners against the start-up window (`tools/reference_fit.tcl`) |
