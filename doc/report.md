# Recap report

These figures come from `recap report --seed 17 --points 1` at commit 74a5668, on the library that the same commit builds. The full report, with every table, figure and CSV, is `build/report/report.md`.

## Capacitance against the shipped library

The median error of the 119 written capacitance figures is 2.56%.

## The reference's figures on ASAP7

| axis | 65 nm, from the reference | worst pin here | where | median pin here |
|---|---|---|---|---|
| slew | 55% | 50.9% | ICGx2 ENA, ENA:rise:CLK=1,SE=0:IQ=1, fall | 31.9% |
| load | 25% | 1.3% | ICGx2 CLK, CLK:rise:ENA=0,SE=1:IQ=1, rise | 0.5% |

## Miller part at the middle slew

| cell | pin | edge | at the least load | at the greatest load |
|---|---|---|---|---|
| DFFASRHQNx1 | CLK | rise | -0.004 fF | -0.004 fF |
| DFFASRHQNx1 | RESETN | fall | -0.049 fF | -0.049 fF |
| DFFASRHQNx1 | SETN | fall | 0.069 fF | 0.074 fF |
| DFFASRHQNx1 | SETN | rise | -0.091 fF | -0.087 fF |
| DFFHQNx2 | CLK | rise | -0.005 fF | -0.005 fF |
| DFFLQNx1 | CLK | fall | -0.003 fF | -0.003 fF |
| DHLx1 | CLK | rise | -0.003 fF | -0.003 fF |
| DHLx1 | D | fall | 0.078 fF | 0.081 fF |
| DHLx1 | D | rise | 0.026 fF | 0.030 fF |
| ICGx2 | CLK | fall | 0.448 fF | 0.469 fF |
| ICGx2 | CLK | rise | 0.448 fF | 0.475 fF |
| SDFHx1 | CLK | rise | -0.002 fF | -0.002 fF |

## Stage delay, clock-gate case

ICGx2 GCLK driving DFFHQNx2 CLK pins: delay and slew at the receiver for each load model, with the error against the real pins in brackets.

| edge | input slew (ps) | model | delay (ps) | slew (ps) |
|---|---|---|---|---|
| rise | 10 | pins | 17.347 | 14.572 |
| rise | 10 | capacitance | 18.697 (+1.350) | 14.364 (-0.209) |
| rise | 10 | range_min | 17.456 (+0.109) | 12.049 (-2.524) |
| rise | 10 | range_max | 18.697 (+1.350) | 14.364 (-0.209) |
| rise | 10 | two_piece | 17.391 (+0.044) | 13.117 (-1.455) |
| rise | 40 | pins | 24.614 | 15.345 |
| rise | 40 | capacitance | 26.017 (+1.403) | 15.040 (-0.304) |
| rise | 40 | range_min | 24.717 (+0.103) | 12.786 (-2.559) |
| rise | 40 | range_max | 26.017 (+1.403) | 15.040 (-0.304) |
| rise | 40 | two_piece | 24.654 (+0.040) | 13.938 (-1.407) |
| rise | 160 | pins | 38.559 | 18.101 |
| rise | 160 | capacitance | 39.982 (+1.423) | 17.271 (-0.829) |
| rise | 160 | range_min | 38.646 (+0.087) | 15.247 (-2.854) |
| rise | 160 | range_max | 39.982 (+1.423) | 17.271 (-0.829) |
| rise | 160 | two_piece | 38.596 (+0.037) | 16.718 (-1.383) |
| fall | 10 | pins | 16.920 | 10.556 |
| fall | 10 | capacitance | 18.055 (+1.135) | 11.526 (+0.970) |
| fall | 10 | range_min | 16.970 (+0.050) | 9.668 (-0.888) |
| fall | 10 | range_max | 18.046 (+1.126) | 11.510 (+0.954) |
| fall | 10 | two_piece | 16.937 (+0.017) | 10.100 (-0.456) |
| fall | 40 | pins | 25.335 | 11.252 |
| fall | 40 | capacitance | 26.501 (+1.166) | 12.130 (+0.878) |
| fall | 40 | range_min | 25.377 (+0.041) | 10.353 (-0.899) |
| fall | 40 | range_max | 26.491 (+1.156) | 12.115 (+0.863) |
| fall | 40 | two_piece | 25.348 (+0.012) | 10.829 (-0.423) |
| fall | 160 | pins | 43.663 | 14.896 |
| fall | 160 | capacitance | 44.989 (+1.326) | 15.375 (+0.479) |
| fall | 160 | range_min | 43.681 (+0.018) | 13.732 (-1.164) |
| fall | 160 | range_max | 44.978 (+1.315) | 15.360 (+0.464) |
| fall | 160 | two_piece | 43.668 (+0.004) | 14.502 (-0.394) |

Calculators of OpenSTA that read the receiver tables in this run: none.

## Random off-grid score

With seed 17 and 1 point(s) a table, 120 points: worst ratio 0.264 at SDFHx1 SI receiver_capacitance1_fall, 0 above the bound.

## CharLib

CharLib 1.0.0 with PySpice 1.5 on ngspice 45: the run was partial.

| cell | pin | CharLib AC fit | ours rise | ours fall | direct rise | direct fall |
|---|---|---|---|---|---|---|
| DFFHQNx2 | CLK | 0.352 fF | 0.471 fF | 0.469 fF | 0.471 fF | 0.469 fF |
| DFFHQNx2 | D | 0.445 fF | 0.545 fF | 0.541 fF | 0.545 fF | 0.541 fF |
| DHLx1 | CLK | 0.349 fF | 0.473 fF | 0.468 fF | 0.473 fF | 0.468 fF |
| DHLx1 | D | 0.434 fF | 0.536 fF | 0.535 fF | 0.536 fF | 0.535 fF |

DFFHQNx2: CharLib's run was partial. It ended with `PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed`, and ngspice printed `doAnalyses: TRAN:  Timestep too small; time = 2.54227e-08, timestep = 1.89375e-23: trouble with node "vout" run simulation(s) aborted`.

DHLx1: CharLib's run was partial. It ended with `PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed`, and ngspice printed `doAnalyses: TRAN:  Timestep too small; time = 1.72725e-10, timestep = 1.89375e-23: trouble with node "vout" run simulation(s) aborted`.

At the 4 clock-to-output points that CharLib finished, its delay is within 0.03 ps of our table and its transition within 0.37 ps.

