# DAUNT

DAUNT is a differential low-noise amplifier IP for a receiver front end near 1 GHz, on IHP SG13G2 with sg13_lv MOS at 1.2 V. The input stage is a common-gate pair whose gates are cross-coupled to the opposite inputs through cap_cmim capacitors, so each device sees (1 + A) times its input swing as vgs, with A = 0.80 at typical. The input pair and its cascodes are biased in moderate inversion, near the overdrive where the positive third-order transconductance term G300 cancels the output-conductance and cross-modulation terms (Cheng et al., RF Circuit Linearity Optimization Using a General Weak Nonlinearity Model, Section IV). A constant-gm reference at the input pair's current density sets that bias, so the inversion coefficient and gm follow the reference over process and temperature, and three trim pins move vb1 across the cancellation. The cascode bias holds the input device's drain at half of the drain's DC level through a load replica, so the room above both saturation voltages is shared by ratio and the input device keeps the vds that the cancellation needs wherever the supply and corner leave room. A 2 pF capacitor from each input to vss inside the core gives the inputs' common mode a return at 2f and f1 + f2. rppd loads and AC-coupled source followers complete the amplifier, which drives an estimated mixer input of 1 kohm in parallel with 150 fF on each output. Two static pins select the modes that a receiver needs: en powers the IP down, and lg switches a differential shunt across the drains for about 10 dB less gain.

```
 vdd ──────┬────────────────┬──────────────────┬──────────────────┐
     ┌─────┴─────┐    ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴─────┐
  en │ cgm_bias  │icasc│ casc_bias │ vb2  │ lna_core  │ drp  │ sf_buffer │──► outp
 trim│ start-up  ├────►│ replica,  ├─────►│ M1 M2 Cc  ├──┬──►│ Cac, M3   │──► outn
 ───►│ trim legs │ vb1 │ split loop│      │ RL Rg Csh │ drn│ │ M4 sinks  │
     │ vbf loop  ├──┬─►└───────────┘  ┌──►          ├──┼──►│           │
     │           ├──┼─ vbf, nbias ────┼───┼──────────┼──┼──►│           │
     └─────┬─────┘  └─────────────────┘   └──┬────┬──┘  │   └─────┬─────┘
           │                       lg ──► gain_switch ◄─┘         │
 vss ──────┴─────────────────────────────────┼────┼───────────────┘
                               port ── inp ─┘    └─ inn ── port
                               (Ls from each input to vss, outside the core)
```

## Results

The datasheet is `doc/datasheet.rst`. Every figure below comes from the sign-off benches at the default trim code (pins at 000), with every block extracted from its drawing (`make layout`): lna_core with wire resistance and capacitance, and cgm_bias, casc_bias, sf_buffer and gain_switch with wire capacitance and the fingers of each device merged (Drawn IP, below). The corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, resistors and capacitors wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) and fast_hot (ff, 1.08 V, 85 C, bcs). The supply current is taken at 1.2 V and 27 C at each process corner. The figures were read from the run folders of the clean-clone CI run on commit 1c63409 named under Setup and test.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| gain, tone after a supply ramp (function, transient) | at least 11 dB | 13.51 | 13.05 | 13.14 | 13.77 | 13.07 | met |
| gain at 1 GHz, pins to outputs (ac) | at least 11 dB | 13.52 | 13.07 | 13.16 | 13.78 | 13.09 | met |
| S11, worst from 0.8 to 1.2 GHz | at most -8 dB | -17.0 | -15.6 | -15.7 | -14.9 | -15.6 | met |
| real part of the input impedance, least of differential and common mode from 10 MHz to 10 GHz | at least 0 ohm | 0.57 | 0.54 | 0.53 | 0.62 | 0.65 | met |
| noise figure at 1 GHz (.noise, small-signal) | at most 4.5 dB | 3.83 | 4.40 | 3.56 | 3.39 | 4.29 | met |
| IIP3, -30 dBm tones at 1.00 and 1.02 GHz, at every corner | at least -5 dBm | 10.64 | 5.30 | 8.52 | 14.82 | 3.64 | met |
| IIP3 over 8 mismatch samples at tt | at least -5 dBm | 8.67 to 16.98 |  |  |  |  | met |
| IIP3 goal at typical (stretch) | at least +2 dBm | 10.64 |  |  |  |  | met |
| IM3 slope, -35 to -25 dBm | 2.7 to 3.3 | 3.24 |  |  |  |  | met |
| supply current, 1.2 V and 27 C | at most 7.5 mA | 5.78 | 4.87 | 4.87 | 6.64 | 6.64 | met |
| start-up after 1 us and 100 us ramps | at most 1 us | 0 | 0 | 0 | 0 | 0 | met |
| model IIP3 against the transistors, high gain | at most 2 dB | 1.01 | 0.73 | 0.87 | 0.88 | 0.65 | met |
| bias nodes within 10 mV after the ramps (project row) | at most 1 us | 0.067 | 0.165 | 0.133 | 0.000 | 0.006 | met |
| phase margin of the vb2 and vbf loops (project row) | at least 45 deg | 66.2 | 72.0 | 75.8 | 63.3 | 67.2 | met |
| M2 above vdsat at the two-tone trough (project row) | at least 0.05 V | 0.147 | 0.086 | 0.170 | 0.215 | 0.028 | unmet, pending |
| buffer devices above vdsat at the two-tone trough (project row) | at least 0.05 V |  | 0.138 | 0.116 |  |  | met |
| model gain (project row) | at least 11 dB | 13.52 | 13.07 | 13.16 | 13.78 | 13.09 | met |
| supply current with en low, from a transient (project row) | at most 10 uA | 0.39 | 0.35 | 0.26 | 0.51 | 1.68 | met |
| wake-up after en rises, tone within 0.5 dB, twice (project row) | at most 2 us | 0.31 | 0.41 | 0.41 | 0.21 | 0.31 | met |
| low gain: gain step under high gain (project row) | 8 to 12 dB | 9.85 | 10.04 | 10.13 | 9.38 | 9.18 | met |
| low gain: S11, 0.8 to 1.2 GHz (project row) | at most -8 dB | -16.7 | -15.8 | -15.9 | -14.7 | -15.3 | met |
| low gain: least real part of the input impedance to 10 GHz (project row) | at least 0 ohm | 0.57 | 0.54 | 0.53 | 0.62 | 0.65 | met |
| low gain: IIP3, -30 dBm tones (project row) | at least +5 dBm | 13.07 | 6.92 | 8.64 | 12.09 | 7.56 | met |
| low gain: vb1, vb2 and vbf within 10 mV after lg changes (project row) | at most 1 us | 0 | 0 | 0 | 0 | 0 | met |
| low gain: model IIP3 against the transistors (project row) | at most 2 dB | 0.06 | 0.06 | 0.06 | 0.11 | 0.11 | met |

The verdict is SIGNOFF OPEN, because the cascode margin at fast_hot stands in `signoff/pending`, unmet after three recorded attempts. At the default code the drains' IIP3 reads 13.40 dBm at typical, 10.87 at slow_cold and 11.50 at fast_cold, where the cancellation sets it, and 6.75 dBm at slow_hot and 3.85 dBm at fast_hot, where headroom sets it: at fast_hot the drains sit about 0.15 V above both saturation voltages, and the cascode keeps 28 mV at the two-tone trough against the 50 mV asked for (`doc/headroom.rst`). The port follows the follower buffer, whose own products partly cancel the drains' at typical and fast_cold. The noise figure at slow_hot, 4.40 dB, is 0.10 dB from its limit, 0.11 dB more than before the blocks were drawn, and the gain lost 0.8 to 0.9 dB, most of it to the drawn buffer and gain switch (`doc/layout.rst`). The cross-coupling ratio A is 0.80 at typical. The planted start-up fault (`signoff/faults/startup.patch`), the planted power-down fault (`signoff/faults/powerdown_injector.patch`, the start-up injector left running while en is low) and the planted stuck gain switch (`signoff/faults/lg_tied.patch`, the gain switch's lg bus tied to vdd, judged by the gain row) change the drawing and the schematic alike, rebuild the layout and are caught. In low gain IIP3 from -20 dBm tones reads 12.83, 6.17, 7.29, 13.18 and 6.84 dBm at the five corners (`runs/lowgain/record.txt`), so it stays above +8 dBm only at tt and fast_cold. The 1 dB compression point and the reverse isolation are in the datasheet (`make compression`, `make isolation`). The supply current at the crossing ff, 1.32 V and 85 C reads 7.52 mA, over the 7.5 mA that the specification holds at 1.2 V and 27 C; it is listed in `signoff/pending`.

### Drawn IP

Every block is drawn by a short Magic script of its own from the kit's device generators, and `layout/daunt_lna.tcl` places the five blocks and wires them into the top cell daunt_lna, 182.2 um x 345.8 um (62,999 um2), with its ports on the outline: inp and inn on TopMetal1 at the left and right edges, outp and outn at the top edge, the trim pins, en and lg at the left edge, and vdd and vss on Metal5 trunks along both side edges (`doc/layout.rst`). `make layout` builds all of it into `build/gds/`. The blocks' devices take 10,510 um2, of which the nmos decoupling on vb1, vb2, vbf and nbias takes 1,100 um2 where six 7.8 pF cap_cmim took 31,104 um2 before (`make area`, `runs/area/record.txt`).

![daunt_lna layout](doc/layout.png)

Each block has a configuration of its own (`signoff/lna_core.toml`, `cgm_bias.toml`, `casc_bias.toml`, `sf_buffer.toml`, `gain_switch.toml`): DRC in the kit's deck, LVS against its netlist in `circuit/`, extraction with wire resistance and capacitance, and the gain of the whole IP with that block extracted and the others as schematic. `signoff/daunt_lna.toml` does the same for the top cell, whose gain row simulates the whole IP extracted flat, the wiring between the blocks included. LVS catches the two planted layout slips, a crossed coupling capacitor in the core (`signoff/faults/lna_core_crossed.patch`) and a mirror gate on the wrong net in the constant-gm bias (`signoff/faults/cgm_bias_mirror.patch`). `make rules` runs the project's own LU.b and wide-metal spacing script (`tools/rules.tcl`) on every drawn cell.

In `signoff/daunt.toml` every row runs with all five blocks extracted. The core keeps wire resistance. The other four blocks are extracted with wire capacitance, and `make layout` merges the fingers of each device into one instance named after the schematic's (`tools/fingers.tcl`), because Magic's separate fingers made every bench about three times slower. Their own configurations show what the resistance left out moves: 0.01 dB of gain for the cascode bias and the gain switch, 0.12 dB for the buffer, and in the constant-gm bias, after its supply wiring was reworked, 1.4 mV on vb1 and vb2, 3 mV on vbf and 1.2 % of supply current (`doc/layout.rst`, Netlists for simulation). `make parasitics` records the core's wiring capacitance and the resistance from each port to its sources (`runs/parasitics/lna_core.txt`), and `doc/gate_resistance.rst` states which gate resistance the noise figure holds.

### Trim

The trim pins carry a signed offset from the default code. The top bit is inverted inside cgm_bias, so pins at 000, or left open, give the default, and a weak pull-down holds each open pin at 0 (`make open-pins` records the noise figure and start-up at slow_hot with the pins driven to 000 and left open, `runs/open_pins/slow_hot.txt`). `make trim-report` records at every code IIP3 and the small-signal noise figure at typical, the noise figure at slow_hot and the cascode margin and IIP3 at fast_hot (`runs/trim_report/tt.txt`, every block extracted, commit 8bc9c47), and `make trim` the bias (`runs/trim/tt.txt`).

| pin code | offset | vb1 (V) | IIP3 at the port, tt (dBm) | IIP3 at the drains, tt (dBm) | NF, tt (dB) | NF, slow_hot (dB) | cascode margin, fast_hot (V) | IIP3 at the port, fast_hot (dBm) |
|---|---|---|---|---|---|---|---|---|
| 100 | -4 | 0.5627 | 9.61 | 6.70 | 4.26 | 4.86 | 0.099 | 9.22 |
| 101 | -3 | 0.5695 | 12.49 | 8.12 | 4.14 | 4.73 | 0.081 | 7.23 |
| 110 | -2 | 0.5761 | 13.84 | 9.80 | 4.03 | 4.61 | 0.063 | 5.78 |
| 111 | -1 | 0.5823 | 10.98 | 11.86 | 3.93 | 4.51 | 0.045 | 4.59 |
| 000 (default) | 0 | 0.5884 | 9.15 | 13.57 | 3.85 | 4.42 | 0.028 | 3.52 |
| 001 | +1 | 0.5942 | 7.92 | 12.41 | 3.77 | 4.35 | 0.012 | 2.52 |
| 010 | +2 | 0.5999 | 6.97 | 10.22 | 3.70 | 4.28 | -0.004 | 1.56 |
| 011 | +3 | 0.6054 | 6.17 | 8.65 | 3.64 | 4.22 | -0.019 | 0.62 |

The drains' IIP3 at typical has its maximum at the default code (13.57 dBm) and falls on both sides, so the trim moves vb1 across the cancellation. The port peaks at offset -2, where the follower buffer's own products partly cancel the drains'. Codes 000 to 011 (offsets 0 to +3) hold every row of the specification that the report runs: the noise figure at slow_hot is 4.42 dB at the default code and passes 4.5 dB at offsets -1 to -4 (4.51 to 4.86 dB), and IIP3 stays above -5 dBm at fast_hot at every code. The project's cascode margin holds at fast_hot only at offsets -4 to -2, which break the noise figure, so no code holds both. The report ran IIP3 at typical and fast_hot and the noise figure at typical and slow_hot at every code; the other rows were run at the default code only. It ran on the drawing of commit 8bc9c47, before the last rework of the constant-gm bias's supply wiring, after which the sign-off run reads the same reference current, 13.40 dBm at the drains and 10.64 dBm at the port at typical.

## Open items

`signoff/pending` lists what is not met, and CI prints it with every run: the cascode margin at fast_hot (unmet after three recorded attempts, best 0.028 V at the default code with every block extracted) and the supply current at the crossing ff, 1.32 V, 85 C (7.52 mA). In low gain IIP3 from -20 dBm tones stays above +8 dBm at two corners of five (`runs/lowgain/record.txt`), and no row holds it. The constant-gm bias's wire resistance still moves vbf by 3 mV and the supply current by 1.2 % at typical, which the rows of `signoff/daunt.toml` leave out, as they leave out the buffer's 0.12 dB. The reviews' items that were not run are listed in `doc/design_review.rst`. Every record under `runs/` names the command and the commit that made it. The records of `make trim-report`, `crossings`, `compression`, `isolation`, `lowgain-record`, `powerdown-record`, `curves-record`, `sweep-record`, `noise-record`, `open-pins`, `model-record` and `corners-record` ran on the drawn IP before the last rework of the constant-gm bias's supply wiring. The sign-off run after it reads the same reference current and 13.40 against 13.57 dBm at the drains at typical, but 10.64 against 9.15 dBm at the port, whose products partly cancel; those records were not rerun. the schematic studies (`coefficients`, `trim`, `operating-point`, `cancellation`, `shunt-scan`, `prediction`, `port-gap`, `nf-rfmode`) were not rerun on it.

## Setup and test

The EDA tools and the PDK come with the machine image (ngspice 45 with OSDI, Magic 8.3, Python with the klayout module at `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`); `.ci/run` stops with a message when one is missing. The Debian packages are installed, and the whole check is run, by:

```
apt-get install -y make tcl
make test
```

`.ci/run` does both. Its last clean-clone run, on commit f14ed69, exited 0 in 27 min 50 s of wall time on 8 cores and 180.4 CPU-minutes (user plus system, as `time` printed them), 0.4 over the 180 CPU-minutes that CI must stay within; the run before it, on commit 8450751 with the same benches (f14ed69 only moved the ac benches' shared fixture into one file), took 24 min 9 s and 157.1 CPU-minutes. Both gave: 302 unit tests passed; daunt SIGNOFF OPEN with 24 of its 25 rows met and only the cascode margin failing, as `signoff/pending` lists it, and its three planted faults caught; lna_core, cgm_bias, casc_bias, sf_buffer, gain_switch and the top cell daunt_lna SIGNOFF PASS, with the two layout faults caught by LVS. Its row figures equal those of the clean-clone run on commit 1c63409 that the table gives, whose circuits and layouts are the same (that run took 39 min 50 s and 209.6 CPU-minutes, because its stuck-switch fault was judged by the model bench at five corners and cgm_bias's own row ran with wire resistance at five corners). This paragraph was written after those runs. `make test` runs the Tcl unit tests (`tests/all.tcl`, closing with `N passed, N failed`), builds the layout, runs the rule script on every drawn cell and runs `signoff run` on each configuration in `signoff/`, side by side, printing each run's whole log at the end. `make` alone builds the layout and runs the twelve benches once at typical side by side, one ngspice thread each, printing each bench's line as it ends and one table at the end, so it takes about as long as its longest bench. On the clean clone of commit 8450751 it took 4 min 46 s on 8 cores with nothing else running, and exited 0. `make plots` draws the datasheet's curves from the records under `runs/` and installs Debian's gnuplot-nox when gnuplot is missing; the records come from the targets `trim-report`, `sweep-record`, `curves-record`, `corners-record` and `compression`. The longer records (`make trim-report`, `model-record`, `compression`, `isolation`, `lowgain-record`, `powerdown-record`, `crossings`, `cancellation`) run outside CI and are committed under `runs/` with the command and commit that made them.

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every bench, the coefficient sweep and the operating-point tables |
| IHP SG13G2 PDK 0.3.0 at `$PDK_ROOT/ihp-sg13g2` | sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh, cap_cmim and cparasitic models |
| Tcl 8.6 with tcltest | measurement code in `tools/` and its tests |
| GNU make | every target |
| Magic 8.3 with the kit's magicrc | draws every block and the top cell from the scripts in `layout/` |
| Python with the klayout module (`$PYTHON_EXE`) | EXTBlock and nSD in the GDS, the layout picture, the drawn areas and the project's rule script |
| OpenVAF | compiles `model/daunt_lna.va` for the model bench (into its run folder, and into `build/model/` by `make model`) |
| gnuplot (Debian's gnuplot-nox) | the datasheet's curves, `make plots`, which installs it when it is missing |
| signoff | the project's sign-off: `signoff run signoff/daunt.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` |

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one hand-written subcircuit a block: lna_core, cgm_bias, casc_bias, sf_buffer, gain_switch (the low-gain shunt on lg), and the top cell daunt_lna |
| `model/` | the Verilog-A model of the RF path |
| `bench/` | the fixture and one ngspice deck a bench: function, ac, noise, iip3, sweep, current, startup, loops, powerdown, lowgain, lowgain_iip3, lowgain_settle, compression, isolation, and the model bench's decks |
| `layout/` | one Magic script a block and one for the top cell, their shared procedures, the EXTBlock step, the extraction configuration for the finger merge, the layout picture, the bounding boxes and the rule script |
| `tools/` | Tcl measurement code run as post scripts, the coefficient extraction and the record tables |
| `tests/` | tcltest unit tests, with project-written inputs in `tests/cases/` |
| `signoff/` | the configurations (daunt, one for each drawn block, the top cell daunt_lna, the crossings, the datasheet records), the copy of the locked rows, the planted faults and the pending list |
| `runs/` | recorded runs, each with the command that made it |
| `doc/` | the datasheet and its curves, the design review, the design failures, the operating point, the bias sources, the cancellation, the cascode headroom, the buffer, the gate resistance, the model, the layout, the power-down pin and the low-gain mode |
