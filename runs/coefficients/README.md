# Weak nonlinearity coefficients of sg13_lv_nmos

tt.txt holds the third-order drain-current coefficients of one sg13_lv_nmos at the size of the input pair, and the IM3 of the common-gate half circuit that follows from them. The prediction is equation (8) of Cheng et al., RF Circuit Linearity Optimization Using a General Weak Nonlinearity Model, Section IV, with 1 + A in place of its 2, because the cross-coupling gives M1 a vgs of (1 + A) times the input swing. The overdrive where the predicted product changes sign sets the bias of the input pair and cascode.

## Command

The table is made from the project root by `make coefficients`, which runs

```
tclsh tools/coefficients.tcl --corner tt --temp 27 --a 0.83
```

and writes its output below a `command:` line and a `commit:` line. `make prediction` writes tt_drawn.txt and tt_operating.txt the same way. The script writes its deck, log and sweep to build/coefficients/tt, which is not kept. The sweep has 7371 DC points, vgs from 0.35 to 0.80 V and vds from 0.15 to 0.55 V in 5 mV steps, with source and bulk at 0. At each vgs a polynomial of total order 5 in vgs and vds is fitted over 20 mV either side of the bias point, and its Taylor coefficients are the G terms. `tclsh tools/coefficients.tcl --help` lists the other options.

## Columns

| column | unit | meaning |
|---|---|---|
| overdrive_v | V | vgs - vth of M1, vth being the PSP operating-point threshold at that bias |
| vgs_v | V | gate-source voltage of M1 at vds = 0.30 V |
| density_ua_per_um | uA/um | drain current per um of width |
| gm_over_id | 1/V | gm / Id |
| width_um | um | width that meets gm1 (1 + A) Rs = 1 |
| id_ma | mA | current per side at that width |
| g300, g030, g120, g210 | A/V^3 | coefficients of the swept device (w = 60 um) |
| bracket_m1, bracket_m2 | A/V^3 | the two bracketed sums of equation (8), at the rescaled width |
| im3_dbc | dBc | predicted product under each tone at -30 dBm per tone |
| iip3_dbm | dBm | predicted IIP3, referred to the available power of each tone |

## Conditions

The width is rescaled at each row so that the input stays matched, and M2 has the same width and current as M1 at its own vds of 0.35 V. The prediction assumes a matched input, keeps only the resistive nonlinearity of the drain current, and leaves out the follower. M2 is swept with its bulk at its source, so its body effect (vsb near 0.25 V in the core) is not included. The output tone is VIN Rload / (2 Rs) for a half-circuit source amplitude VIN of each tone, and the available power of each tone from the 100 ohm differential port is VIN^2 / (4 Rs). A = 0.83 is the cross-coupling ratio that the ac bench reports at typical with the schematic core (coupling_a 0.835 from `signoff sim signoff/daunt.toml ac --corner tt --samples 0 --schematic`).

In a third-order model the intercept is unbounded where the predicted product changes sign, so the peak is given as that point. The real peak is finite and is set by higher-order terms, the capacitive nonlinearity and the follower.

Equation (8) as printed weights the M2 bracket with gds of M2. A small-signal analysis of the half circuit gives gds of M1 for that weight, as the cascode amplifier of Section III of the reference does. The script follows the equation as printed. With gds of M1 in its place, the sign change moves from 0.1537 V to 0.1523 V of overdrive at typical.

## Results at typical

The input pair of lna_core (w = 60 um) runs at vgs = 0.598 V and 1.10 mA per side at typical at the default trim code (Operating point, section lna_core), 3 mV above the predicted sign change.

| point | overdrive (V) | vgs (V) | density (uA/um) | current per side (mA) | width (um) |
|---|---|---|---|---|---|
| predicted product changes sign (IIP3 peak) | 0.154 | 0.595 | 18.8 | 1.02 | 54 |
| G300 crosses zero | 0.207 | 0.649 | 31.5 | 1.24 | 39 |

The predicted IIP3 falls to -5.5 dBm at an overdrive of -61 mV, where G300 of M1 dominates, and to +2.5 dBm at 0.34 V, where G300 is negative and nothing cancels the other terms.
