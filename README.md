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

RESULTS_TABLE

## Setup and test

The EDA tools and the PDK come with the machine image (ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`). The Debian packages are installed, and the whole check is run, by:

```
apt-get install -y make tcl tcllib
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
