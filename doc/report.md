# Recap report

These figures come from `recap report --seed 17 --points 1` at commit 3d722f0, on the library that the same commit builds. The full report, with every table, figure and CSV, is `build/report/report.md`.

## Capacitance against the shipped library

The median error of the 119 written capacitance figures is 2.56%.

## The reference's figures on ASAP7

| axis | 65 nm, from the reference | worst pin here | where | median pin here |
|---|---|---|---|---|
| slew | 55% | 50.9% | ICGx2 ENA, ENA:rise:CLK=1,SE=0:IQ=1, fall | 31.9% |
| load | 25% | 1.3% | ICGx2 CLK, CLK:rise:ENA=0,SE=1:IQ=1, rise | 0.2% |

## Miller part at the middle slew

| cell | pin | edge | at the least load | at the greatest load |
|---|---|---|---|---|
| DFFASRHQNx1 | CLK | rise | -0.004 fF | -0.004 fF |
| DFFASRHQNx1 | RESETN | fall | -0.054 fF | -0.053 fF |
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

## RC-branch trees

The fit wrote 7 trees and left 33 pins and edges out as misses.

| cell | pin | edge | miss |
|---|---|---|---|
| DFFASRHQNx1 | CLK | fall | tail charge c3 -0.00058318 fF, so R is undefined at 120 ps and 5.76 fF |
| DFFASRHQNx1 | CLK | rise | left out after tree_pin: worst ratio of half 2.81 against 1 at 219.2 ps and 0.9864 fF |
| DFFASRHQNx1 | D | fall | left out after tree_pin: worst ratio of half 7.64 against 1 at 27.4 ps and 5.76 fF |
| DFFASRHQNx1 | D | rise | left out after tree_pin: worst ratio of half 5.24 against 1 at 27.4 ps and 5.76 fF |
| DFFASRHQNx1 | RESETN | fall | tail charge c3 -0.0037479 fF, so R is undefined at 20 ps and 0.72 fF |
| DFFASRHQNx1 | RESETN | rise | left out after tree_pin: worst ratio of half 3.41 against 1 at 219.2 ps and 5.76 fF |
| DFFASRHQNx1 | SETN | fall | left out after tree_pin: worst ratio of half 2 against 1 at 47.4 ps and 31.5648 fF |
| DFFASRHQNx1 | SETN | rise | left out after tree_pin: worst ratio of half 2.28 against 1 at 219.2 ps and 0.9864 fF |
| DFFHQNx2 | CLK | fall | left out after tree_pin: worst ratio of half 2.25 against 1 at 219.2 ps and 11.52 fF |
| DFFHQNx2 | CLK | rise | tail charge c3 -0.00049292 fF, so R is undefined at 160 ps and 1.44 fF |
| DFFHQNx2 | D | fall | left out after tree_pin: worst ratio of half 6.17 against 1 at 27.4 ps and 11.52 fF |
| DFFHQNx2 | D | rise | left out after tree_pin: worst ratio of half 3.81 against 1 at 219.2 ps and 11.52 fF |
| DFFLQNx1 | CLK | fall | left out after tree_pin: worst ratio of half 4.3 against 1 at 219.2 ps and 0.9864 fF |
| DFFLQNx1 | CLK | rise | left out after tree_pin: worst ratio of half 2.53 against 1 at 219.2 ps and 5.76 fF |
| DFFLQNx1 | D | fall | left out after tree_pin: worst ratio of half 6.6 against 1 at 219.2 ps and 5.76 fF |
| DFFLQNx1 | D | rise | left out after tree_pin: worst ratio of half 3.69 against 1 at 219.2 ps and 5.76 fF |
| DHLx1 | CLK | fall | left out after tree_pin: worst ratio of half 2.49 against 1 at 219.2 ps and 5.76 fF |
| DHLx1 | CLK | rise | tail charge c3 -0.0032388 fF, so R is undefined at 80 ps and 0.72 fF |
| DHLx1 | D | fall | left out after tree_pin: worst ratio of half 7.35 against 1 at 219.2 ps and 0.9864 fF |
| DHLx1 | D | rise | left out after tree_pin: worst ratio of half 4.91 against 1 at 27.4 ps and 3.9456 fF |
| ICGx2 | CLK | fall | C0b -0.00061129 fF at 10 ps and 23.04 fF |
| ICGx2 | CLK | rise | C0b -0.046765 fF at 10 ps and 5.76 fF |
| ICGx2 | ENA | fall | left out after tree_pin: worst ratio of half 2.89 against 1 at 6.85 ps and 11.52 fF |
| ICGx2 | ENA | rise | left out after tree_pin: worst ratio of half 1.12 against 1 at 33.7 ps and 11.52 fF |
| ICGx2 | SE | fall | left out after tree_pin: worst ratio of half 4.64 against 1 at 219.2 ps and 11.52 fF |
| ICGx2 | SE | rise | left out after tree_pin: worst ratio of half 1.67 against 1 at 33.7 ps and 11.52 fF |
| SDFHx1 | CLK | fall | left out after tree_pin: worst ratio of half 2.43 against 1 at 219.2 ps and 5.76 fF |
| SDFHx1 | CLK | rise | left out after tree_stage: slew error in % 5.94 against 3 at INVx1 Y to SDFHx1 CLK at 6.85 ps |
| SDFHx1 | D | rise | left out after tree_pin: worst ratio of half 4.18 against 1 at 219.2 ps and 5.76 fF |
| SDFHx1 | SE | fall | left out after tree_pin: worst ratio of half 3.16 against 1 at 219.2 ps and 5.76 fF |
| SDFHx1 | SE | rise | left out after tree_pin: worst ratio of half 1.81 against 1 at 6.85 ps and 5.76 fF |
| SDFHx1 | SI | fall | left out after tree_pin: worst ratio of half 1.65 against 1 at 27.4 ps and 5.76 fF |
| SDFHx1 | SI | rise | left out after tree_pin: worst ratio of half 7.55 against 1 at 219.2 ps and 5.76 fF |

The reference's slew-independent linear tree misses Q1 and Q2 by up to 34.2% with one branch and 34.3% with two over every pin, and the small tail charge Q3 by up to 95.9% and 95.6%.

## Stage delay, clock-gate case

ICGx2 GCLK driving DFFHQNx2 CLK pins: delay and slew at the receiver for each load model, with the error against the real pins in brackets.

| edge | input slew (ps) | model | delay (ps) | slew (ps) |
|---|---|---|---|---|
| rise | 10 | pins | 17.347 | 14.572 |
| rise | 10 | capacitance | 18.697 (+1.350) | 14.364 (-0.209) |
| rise | 10 | range_min | 17.456 (+0.109) | 12.049 (-2.524) |
| rise | 10 | range_max | 18.697 (+1.350) | 14.364 (-0.209) |
| rise | 10 | two_piece | 17.381 (+0.034) | 12.969 (-1.603) |
| rise | 40 | pins | 24.614 | 15.345 |
| rise | 40 | capacitance | 26.017 (+1.403) | 15.040 (-0.304) |
| rise | 40 | range_min | 24.717 (+0.103) | 12.786 (-2.559) |
| rise | 40 | range_max | 26.017 (+1.403) | 15.040 (-0.304) |
| rise | 40 | two_piece | 24.644 (+0.030) | 13.793 (-1.552) |
| rise | 160 | pins | 38.559 | 18.101 |
| rise | 160 | capacitance | 39.982 (+1.423) | 17.271 (-0.829) |
| rise | 160 | range_min | 38.646 (+0.087) | 15.247 (-2.854) |
| rise | 160 | range_max | 39.982 (+1.423) | 17.271 (-0.829) |
| rise | 160 | two_piece | 38.586 (+0.027) | 16.580 (-1.520) |
| fall | 10 | pins | 16.920 | 10.556 |
| fall | 10 | capacitance | 18.055 (+1.135) | 11.526 (+0.970) |
| fall | 10 | range_min | 16.970 (+0.050) | 9.668 (-0.888) |
| fall | 10 | range_max | 18.046 (+1.126) | 11.510 (+0.954) |
| fall | 10 | two_piece | 16.935 (+0.015) | 10.076 (-0.480) |
| fall | 10 | tree | 16.804 (-0.116) | 11.141 (+0.585) |
| fall | 40 | pins | 25.335 | 11.252 |
| fall | 40 | capacitance | 26.501 (+1.166) | 12.130 (+0.878) |
| fall | 40 | range_min | 25.377 (+0.041) | 10.352 (-0.900) |
| fall | 40 | range_max | 26.491 (+1.156) | 12.115 (+0.863) |
| fall | 40 | two_piece | 25.345 (+0.010) | 10.805 (-0.447) |
| fall | 40 | tree | 25.261 (-0.074) | 11.825 (+0.573) |
| fall | 160 | pins | 43.663 | 14.896 |
| fall | 160 | capacitance | 44.989 (+1.326) | 15.375 (+0.479) |
| fall | 160 | range_min | 43.681 (+0.018) | 13.732 (-1.164) |
| fall | 160 | range_max | 44.978 (+1.315) | 15.360 (+0.464) |
| fall | 160 | two_piece | 43.665 (+0.002) | 14.478 (-0.418) |
| fall | 160 | tree | 43.678 (+0.014) | 15.472 (+0.576) |

Worst errors of each load model over every case of the study:

| model | worst delay error (ps) | worst slew error (ps) |
|---|---|---|
| capacitance | +4.444 | -3.485 |
| range_min | -2.719 | -10.698 |
| range_max | +4.349 | -3.580 |
| two_piece | +0.154 | -3.144 |
| tree | -0.116 | +0.585 |

Calculators of OpenSTA that read the receiver tables in this run: none.

## Random off-grid score

With seed 17 and 1 point(s) a table, 120 points: worst ratio 0.214 at SDFHx1 SI receiver_capacitance1_fall, 0 above the bound.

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

At the 4 clock-to-output points that CharLib finished, its delay is within 0.03 ps of our table and its transition within 0.30 ps.

