# DAUNT

DAUNT is a differential low-noise amplifier IP for a receiver front end near 1 GHz, on IHP SG13G2 with sg13_lv MOS at 1.2 V. The input stage is a common-gate pair whose gates are cross-coupled to the opposite inputs through cap_cmim capacitors, so each device sees (1 + A) times its input swing as vgs, with A = 0.83 at typical. The input pair and its cascodes are biased in moderate inversion, at the overdrive where the positive third-order transconductance term G300 cancels the output-conductance and cross-modulation terms (Cheng et al., RF Circuit Linearity Optimization Using a General Weak Nonlinearity Model, Section IV). A constant-gm reference at the input pair's current density sets that bias, so the inversion coefficient and gm follow the reference over process and temperature. rppd loads, a self-biased cascode bias and AC-coupled source followers complete the amplifier, which drives an estimated mixer input of 1 kohm in parallel with 150 fF on each output.

```
 vdd ──────┬────────────────┬──────────────────┬──────────────────┐
     ┌─────┴─────┐    ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴─────┐
     │ cgm_bias  │icasc│ casc_bias │ vb2  │ lna_core  │ drp  │ sf_buffer │──► outp
 trim│ start-up  ├────►│ self-bias ├─────►│ M1 M2 Cc  ├─────►│ Cac, M3   │──► outn
 ───►│ trim legs │     └───────────┘      │ RL Rg     │ drn  │ M4 sinks  │
     │           ├── vb1 ──────────────────►          ├─────►│           │
     │           ├── vbf, nbias ───────────┼──────────┼─────►│           │
     └─────┬─────┘                         └──┬────┬──┘      └─────┬─────┘
 vss ──────┴──────────────────────────────────┼────┼───────────────┘
                               port ──── inp ─┘    └─ inn ──── port
                               (Ls from each input to vss, outside the core)
```

## Results

Every figure below comes from the transistor-level schematic (no layout is extracted yet) in one run of `signoff run signoff/daunt.toml`, the last step of `make test`, at the default trim code 100. The corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, resistors and capacitors wcs), slow_cold (ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs). The supply current is taken at 1.2 V and 27 C at each process corner.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| gain, tone after a supply ramp (function, transient) | at least 11 dB | 15.34 | 15.02 | 15.14 | 15.59 | met |
| gain at 1 GHz, pins to outputs (ac) | at least 11 dB | 15.35 | 15.04 | 15.15 | 15.60 | met |
| S11, worst from 0.8 to 1.2 GHz | at most -8 dB | -20.5 | -22.5 | -22.4 | -17.3 | met |
| real part of the input impedance, least from 10 MHz to 10 GHz | at least 0 ohm | 54.9 | 57.6 | 56.6 | 51.7 | met |
| noise figure at 1 GHz (.noise, small-signal) | at most 4.5 dB | 3.28 | 3.80 | 2.99 | 2.86 | met |
| IIP3, -30 dBm tones at 1.00 and 1.02 GHz | at least -5 dBm | 2.17 | -0.02 | 0.34 | 3.31 | met |
| IIP3 over 8 mismatch samples at tt | at least -5 dBm | 1.99 to 2.32 | | | | met |
| IIP3 goal at typical (stretch) | at least +2 dBm | 2.17 | | | | met |
| IM3 slope, -35 to -25 dBm | 2.7 to 3.3 | 3.10 | | | | met |
| supply current, 1.2 V and 27 C | at most 7.5 mA | 5.49 | 4.62 | 4.62 | 6.38 | met |
| start-up after 1 us and 100 us ramps | at most 1 us | 0 | 0.049 | 0 | 0 | met |
| model IIP3 against the transistors | at most 2 dB | | | | | not built |

The verdict of that run is SIGNOFF OPEN, because the model row stands in `signoff/pending` with every part not built yet. The IIP3 figures use the fixture's floating port, whose unterminated common mode limits them (`doc/design_failures.rst`). The cross-coupling ratio A is 0.83 at typical and 0.80 to 0.85 over the corners.

## Open items

`signoff/pending` lists what is not built yet, and CI prints it with every run: the Verilog-A model and its agreement row, the drawn and extracted core with its DRC and LVS, the project's own LU.b and wide-metal spacing script, the planted faults (two in circuits, one in the layout), the runs at the crossings of the ranges outside CI, the IIP3 and noise figure at each trim code, and the datasheet.

## Setup and test

The EDA tools and the PDK come with the machine image (ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`). The Debian packages are installed, and the whole check is run, by:

```
apt-get install -y make tcl
make test
```

`.ci/run` does both. `make test` runs the Tcl unit tests (`tests/all.tcl`, closing with `N passed, N failed`) and `signoff run` on each configuration in `signoff/`. `make` alone runs every bench once at typical and prints one table.

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every bench, the coefficient sweep and the operating-point tables |
| IHP SG13G2 PDK 0.3.0 at `$PDK_ROOT/ihp-sg13g2` | sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and cparasitic models |
| Tcl 8.6 with tcltest | measurement code in `tools/` and its tests |
| GNU make | every target |
| signoff | the project's sign-off: `signoff run signoff/daunt.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` |

## Layout of the repository

| folder | contents |
|---|---|
| `circuit/` | one hand-written subcircuit a block: lna_core, cgm_bias, casc_bias, sf_buffer, and the top cell daunt_lna |
| `bench/` | the fixture and one ngspice deck a bench: function, ac, noise, iip3, sweep, current, startup |
| `tools/` | Tcl measurement code run as post scripts, the coefficient extraction and the record tables |
| `tests/` | tcltest unit tests, with project-written inputs in `tests/cases/` |
| `signoff/` | the configuration, the copy of the locked rows and the pending list |
| `runs/` | recorded runs, each with the command that made it |
| `doc/` | the design review, the design failures and the operating point |
