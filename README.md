# DAUNT

DAUNT is a differential low-noise amplifier IP for a receiver front end near 1 GHz, on IHP SG13G2 with sg13_lv MOS at 1.2 V. The input stage is a common-gate pair whose gates are cross-coupled to the opposite inputs through cap_cmim capacitors, so each device sees (1 + A) times its input swing as vgs, with A = 0.80 at typical. The input pair and its cascodes are biased in moderate inversion, near the overdrive where the positive third-order transconductance term G300 cancels the output-conductance and cross-modulation terms (Cheng et al., RF Circuit Linearity Optimization Using a General Weak Nonlinearity Model, Section IV). A constant-gm reference at the input pair's current density sets that bias, so the inversion coefficient and gm follow the reference over process and temperature, and three trim pins move vb1 across the cancellation. A 2 pF capacitor from each input to vss inside the core gives the inputs' common mode a return at 2f and f1 + f2. rppd loads, a driven cascode bias and AC-coupled source followers complete the amplifier, which drives an estimated mixer input of 1 kohm in parallel with 150 fF on each output.

```
 vdd ──────┬────────────────┬──────────────────┬──────────────────┐
     ┌─────┴─────┐    ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴─────┐
     │ cgm_bias  │icasc│ casc_bias │ vb2  │ lna_core  │ drp  │ sf_buffer │──► outp
 trim│ start-up  ├────►│ pass loop ├─────►│ M1 M2 Cc  ├─────►│ Cac, M3   │──► outn
 ───►│ trim legs │     └───────────┘      │ RL Rg Csh │ drn  │ M4 sinks  │
     │ vbf loop  ├── vb1 ──────────────────►          ├─────►│           │
     │           ├── vbf, nbias ───────────┼──────────┼─────►│           │
     └─────┬─────┘                         └──┬────┬──┘      └─────┬─────┘
 vss ──────┴──────────────────────────────────┼────┼───────────────┘
                               port ──── inp ─┘    └─ inn ──── port
                               (Ls from each input to vss, outside the core)
```

## Results

Every figure below comes from one run of `signoff run signoff/daunt.toml -j 6` at the default trim code 100, with lna_core extracted with wire resistance and capacitance from its drawn layout (`make layout`) and cgm_bias, casc_bias and sf_buffer as schematic; signoff labels such a mixed run "met on the schematic". The corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, resistors and capacitors wcs), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs). The supply current is taken at 1.2 V and 27 C at each process corner.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| gain, tone after a supply ramp (function, transient) | at least 11 dB | 15.10 | 14.93 | 14.83 | 15.23 | met |
| gain at 1 GHz, pins to outputs (ac) | at least 11 dB | 15.11 | 14.95 | 14.84 | 15.23 | met |
| S11, worst from 0.8 to 1.2 GHz | at most -8 dB | -16.7 | -15.8 | -15.9 | -14.7 | met |
| real part of the input impedance, least of differential and common mode from 10 MHz to 10 GHz | at least 0 ohm | 0.57 | 0.53 | 0.53 | 0.63 | met |
| noise figure at 1 GHz (.noise, small-signal) | at most 4.5 dB | 3.81 | 4.34 | 3.52 | 3.36 | met |
| IIP3, -30 dBm tones at 1.00 and 1.02 GHz, at every corner | at least -5 dBm | 5.49 | 1.05 | 3.37 | 7.12 | met |
| IIP3 over 8 mismatch samples at tt | at least -5 dBm | 4.67 to 6.94 | | | | met |
| IIP3 goal at typical (stretch) | at least +2 dBm | 5.49 | | | | met |
| IM3 slope, -35 to -25 dBm | 2.7 to 3.3 | 3.21 | | | | met |
| supply current, 1.2 V and 27 C | at most 7.5 mA | 5.49 | 4.59 | 4.59 | 6.36 | met |
| start-up after 1 us and 100 us ramps | at most 1 us | 0 | 0 | 0 | 0 | met |
| bias nodes within 10 mV after the ramps (project row) | at most 1 us | 0.054 | 0.333 | 0.297 | 0.015 | met |
| phase margin of the vb2 and vbf loops (project row) | at least 45 deg | 67.9 | 93.2 | 81.5 | 65.7 | met |
| model IIP3 against the transistors | at most 2 dB | | | | | not built |

The verdict of that run is SIGNOFF OPEN, because the model row stands in `signoff/pending`; the planted start-up fault (`signoff/faults/startup.patch`) was caught. The common-mode real part of the input impedance is small but positive, because the shunt capacitors make the common-mode input mostly reactive. The IIP3 at the drains, which the iip3 bench prints beside the port figure, is 12.97, 2.92, 17.11 and 13.43 dBm at the four corners: the follower buffer sets the IIP3 of the whole IP at typical, and at slow_hot the core sits away from its cancellation. The cross-coupling ratio A is 0.80 at typical and 0.78 to 0.82 over the corners. The noise figure at slow_hot keeps 0.16 dB to its limit. With its wire resistance the drawn core reads 0.23 dB more noise figure there than the first layout extracted with capacitance only, and 0.37 dB less gain at typical than the schematic (`doc/layout.rst`). At the seven crossings of the supply, temperature and passive ranges every row is met (`make crossings`, `runs/crossings/record.txt`), the least IIP3 being -1.91 dBm at ff, 1.08 V, 85 C with bcs passives, the largest noise figure 4.32 dB at ss, 1.32 V, 85 C with wcs passives, the least loop margin 65.7 degrees, and the supply current at ff, 1.32 V and 85 C 7.29 mA.

### Drawn core

`signoff run signoff/lna_core.toml` checks the drawn input core: DRC in the kit's deck, LVS against `circuit/lna_core.spice`, and the gain of the whole IP with the extracted core and the other blocks as schematic, with a planted crossed coupling capacitor that LVS must catch. It gives SIGNOFF PASS: no DRC error (antenna and density rules are not run on the cell), an LVS match of 12 devices and 8 ports, the gain row met from 14.84 dB (slow_cold) to 15.23 dB (fast_cold), the planted fault caught by LVS, 7371 um2 of area and 263 fF of wiring. `make parasitics` records the wiring capacitance of the main nets and the resistance from each port to its sources (1.23 and 1.29 ohm) and from each coupling capacitor to its gates (9.6 and 9.5 ohm) in `runs/parasitics/lna_core.txt`. The layout, its matching and its parasitics are described in `doc/layout.rst`; `make rules` runs the project's own LU.b and wide-metal spacing script (`tools/rules.tcl`) on it, with no violation (worst LU.b distance 4.57 um).

![lna_core layout](doc/layout.png)

### Trim

The trim pins set vb1 from 0.571 V (code 000) to 0.605 V (code 111). `make trim-report` records IIP3 and the noise figure at every code at typical (`runs/trim_report/tt.txt`, extracted core); the noise figure is the small-signal .noise result.

| code | vb1 (V) | IIP3 at the port (dBm) | IIP3 at the drains (dBm) | NF (dB) |
|---|---|---|---|---|
| 000 | 0.5708 | 8.29 | 8.77 | 4.19 |
| 001 | 0.5763 | 7.35 | 10.42 | 4.08 |
| 010 | 0.5817 | 6.62 | 12.43 | 3.98 |
| 011 | 0.5868 | 6.03 | 14.47 | 3.89 |
| 100 (default) | 0.5916 | 5.49 | 12.97 | 3.81 |
| 101 | 0.5963 | 4.94 | 10.50 | 3.74 |
| 110 | 0.6008 | 4.33 | 8.47 | 3.67 |
| 111 | 0.6051 | 3.57 | 6.59 | 3.61 |

The core's cancellation lies inside the range, at code 011 next to the default code, where IIP3 at the drains peaks. IIP3 at the port is largest at code 000, at an end of the range, because below the core's cancellation the followers' IM3 partly cancels the core's; that requirement is unmet and stands in `signoff/pending` (`doc/cancellation.rst`). With the port's centre grounded instead of floating, IIP3 reads 5.19 dBm against 5.49 dBm (`make port-gap`, `runs/port_gap/tt.txt`).

## Open items

`signoff/pending` lists what is not met or not built yet, and CI prints it with every run: the Verilog-A model, its agreement row and the planted circuit fault that must move one of its figures; the largest IIP3 at the port inside the trim range (unmet after three recorded attempts, best 8.29 dBm at code 000, waiting for the follower buffer's rework); and the datasheet. Findings that are known and not yet acted on: the follower buffer limits IIP3 at the outputs (design review R15), and the reviews' items that were not run are listed in `doc/design_review.rst`.

## Setup and test

The EDA tools and the PDK come with the machine image (ngspice 45 with OSDI, Magic 8.3, Python with the klayout module at `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`); `.ci/run` stops with a message when one is missing. The Debian packages are installed, and the whole check is run, by:

```
apt-get install -y make tcl
make test
```

`.ci/run` does both. `make test` runs the Tcl unit tests (`tests/all.tcl`, closing with `N passed, N failed`), builds the layout, runs the rule script on it and runs `signoff run` on each configuration in `signoff/`. `make` alone runs every bench once at typical and prints one table.

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every bench, the coefficient sweep and the operating-point tables |
| IHP SG13G2 PDK 0.3.0 at `$PDK_ROOT/ihp-sg13g2` | sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and cparasitic models |
| Tcl 8.6 with tcltest | measurement code in `tools/` and its tests |
| GNU make | every target |
| Magic 8.3 with the kit's magicrc | draws lna_core from `layout/lna_core.tcl` |
| Python with the klayout module (`$PYTHON_EXE`) | EXTBlock in the GDS, the layout picture and the project's rule script |
| OpenVAF | compiles `model/daunt_lna.va` for the model bench (into its run folder, and into `build/model/` by `make model`) |
| gnuplot (Debian's gnuplot-nox) | the datasheet's curves, `make plots`, which installs it when it is missing |
| signoff | the project's sign-off: `signoff run signoff/daunt.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` |

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one hand-written subcircuit a block: lna_core, cgm_bias, casc_bias, sf_buffer, and the top cell daunt_lna |
| `model/` | the Verilog-A model of the RF path |
| `bench/` | the fixture and one ngspice deck a bench: function, ac, noise, iip3, sweep, current, startup, loops, and the model bench's decks |
| `layout/` | the Magic script of lna_core, the EXTBlock step, the layout picture and the rule script |
| `tools/` | Tcl measurement code run as post scripts, the coefficient extraction and the record tables |
| `tests/` | tcltest unit tests, with project-written inputs in `tests/cases/` |
| `signoff/` | the configurations (daunt, lna_core, the crossings), the copy of the locked rows, the planted faults and the pending list |
| `runs/` | recorded runs, each with the command that made it |
| `doc/` | the datasheet and its curves, the design review, the design failures, the operating point, the bias sources, the cancellation, the cascode headroom, the buffer, the gate resistance, the model and the layout |
