# CharLib as a peer characteriser

This report comes from run 6f301f6-1fe7bdbb of `yagelib peer charlib`. It writes CharLib's configuration for each cell from the kit's netlist, models and Liberty header, runs CharLib in its own environment with one ngspice thread, and reads the Liberty file that CharLib writes. Each kind of arc of CharLib and of yagelib is held to the kit's own table at every point of that table.

CharLib 1.0.0 ran with PySpice 1.5 from the package registry and numpy 1.26.4, on the machine's ngspice shared library `/usr/local/lib/libngspice.so` (ngspice-45). The patched PySpice that CharLib's README asks for is not a registry package and was not used. yagelib's values and runs are those of its run 847f52d-625bf15e.

## Configuration

Both characterisers run at the corner `tt` (mos_tt). CharLib takes the kit's thresholds, its supply and temperature, and a clock slew of 0.0186 ns. Its slews are the kit's delay index with its constraint index, and its loads those of the kit's delay tables of the cell, as below. CharLib has one slew axis, so its setup and hold tables are indexed by the data slew and the load, at that one clock slew. Each of their values at a data slew is held to the kit's value at that data slew and the clock slew. Its delay and transition tables are indexed by the slew of its input and the load, and are held to the kit's clock-to-Q tables at the same slew and load. Setup and hold search ranges are CharLib's own defaults.

| cell | slews (ns) | loads (pF) |
|---|---|---|
| sg13g2_dfrbp_1 | 0.0186, 0.0966, 0.174, 0.3294, 0.51636, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |
| sg13g2_dfrbpq_2 | 0.0186, 0.0966, 0.174, 0.3294, 0.51636, 0.6408, 1.263, 2.5074 | 0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6 |

## Arcs

Errors are CharLib's or yagelib's value less the kit's, over every point of the kit's unconditional tables of the kind, given as the median of their sizes and the error of largest size with its sign, in ps.

| cell | kind of arc | CharLib | yagelib | CharLib median / worst (ps) | yagelib median / worst (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock-to-Q delay | no | no |  |  |
| sg13g2_dfrbp_1 | clock-to-Q transition | no | no |  |  |
| sg13g2_dfrbp_1 | setup | no | no |  |  |
| sg13g2_dfrbp_1 | hold | no | no |  |  |
| sg13g2_dfrbp_1 | recovery | no | yes, 100 values |  | 10.9 / 42.5 |
| sg13g2_dfrbp_1 | removal | no | yes, 100 values |  | 5.7 / -19.4 |
| sg13g2_dfrbp_1 | clock pulse width | no | yes, 14 values |  | 19.2 / 40.8 |
| sg13g2_dfrbp_1 | RESET_B pulse width | no | yes, 7 values |  | 14.3 / 40.8 |
| sg13g2_dfrbpq_2 | clock-to-Q delay | no | no |  |  |
| sg13g2_dfrbpq_2 | clock-to-Q transition | no | no |  |  |
| sg13g2_dfrbpq_2 | setup | no | no |  |  |
| sg13g2_dfrbpq_2 | hold | no | no |  |  |
| sg13g2_dfrbpq_2 | recovery | no | yes, 100 values |  | 12.0 / 41.6 |
| sg13g2_dfrbpq_2 | removal | no | yes, 100 values |  | 5.3 / -18.3 |
| sg13g2_dfrbpq_2 | clock pulse width | no | yes, 14 values |  | 18.0 / 40.8 |
| sg13g2_dfrbpq_2 | RESET_B pulse width | no | yes, 8 values |  | 14.3 / 40.8 |

## Cost

CharLib's runs are the ngspice analyses that its launcher counted, and its CPU time is that of its process, which holds ngspice as a shared library. CharLib measures every table of a cell in the same runs, so its cost is given for the cell. yagelib's runs of a value are those of every state at that point of the unconditional table, and its time is 0.94 s of batch time a run, the run's 4206 s over its 4457 runs.

| cell | characteriser | runs | CPU or batch time (s) | values | runs per value | s per value |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CharLib as installed | 1 | 3.1 | 0 | none produced | none produced |
| sg13g2_dfrbp_1 | CharLib, ngspice notes passed | 4 | 7.4 | 0 | none produced | none produced |
| sg13g2_dfrbp_1 | yagelib, RESET_B pulse width | 101 | 95 | 7 | 14.43 | 13.62 |
| sg13g2_dfrbp_1 | yagelib, clock pulse width | 196 | 185 | 14 | 14.00 | 13.21 |
| sg13g2_dfrbp_1 | yagelib, recovery | 1676 | 1582 | 100 | 16.76 | 15.82 |
| sg13g2_dfrbp_1 | yagelib, removal | 1415 | 1335 | 100 | 14.15 | 13.35 |
| sg13g2_dfrbpq_2 | CharLib as installed | 1 | 2.4 | 0 | none produced | none produced |
| sg13g2_dfrbpq_2 | CharLib, ngspice notes passed | 4 | 6.7 | 0 | none produced | none produced |
| sg13g2_dfrbpq_2 | yagelib, RESET_B pulse width | 130 | 123 | 8 | 16.25 | 15.34 |
| sg13g2_dfrbpq_2 | yagelib, clock pulse width | 190 | 179 | 14 | 13.57 | 12.81 |
| sg13g2_dfrbpq_2 | yagelib, recovery | 1681 | 1586 | 100 | 16.81 | 15.86 |
| sg13g2_dfrbpq_2 | yagelib, removal | 1418 | 1338 | 100 | 14.18 | 13.38 |

## What CharLib printed

On sg13g2_dfrbp_1, CharLib as installed stopped after these ngspice analyses: 1 from _run_input_capacitance. It printed:

```
Running input_capacitance for pin D of cell SG13G2_DFRBP_1
ngspice stderr (1 time): Note: Starting dynamic gmin stepping
ngspice stderr (1 time): Note: Dynamic gmin stepping completed
PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed
```

On sg13g2_dfrbp_1, CharLib with ngspice's notes on stderr no longer failing a command stopped after these ngspice analyses: 1 from _find_stabilizing_time, 3 from _run_input_capacitance. It printed:

```
Running sequential delay SG13G2_DFRBP_1 CLK=0101 D=01 Q=01 Q_N=0 RESET_B=1 with slew=0.0186 ns, load=0.001 pF
ngspice stderr (3 times): Note: Starting dynamic gmin stepping
ngspice stderr (3 times): Note: Dynamic gmin stepping completed
IndexError: t_stabilizing
```

On sg13g2_dfrbpq_2, CharLib as installed stopped after these ngspice analyses: 1 from _run_input_capacitance. It printed:

```
Running input_capacitance for pin D of cell SG13G2_DFRBPQ_2
ngspice stderr (1 time): Note: Starting dynamic gmin stepping
ngspice stderr (1 time): Note: Dynamic gmin stepping completed
PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed
```

On sg13g2_dfrbpq_2, CharLib with ngspice's notes on stderr no longer failing a command stopped after these ngspice analyses: 1 from _find_stabilizing_time, 3 from _run_input_capacitance. It printed:

```
Running sequential delay SG13G2_DFRBPQ_2 CLK=0101 D=01 Q=01 RESET_B=1 with slew=0.0186 ns, load=0.001 pF
ngspice stderr (3 times): Note: Starting dynamic gmin stepping
ngspice stderr (3 times): Note: Dynamic gmin stepping completed
IndexError: t_stabilizing
```

## What CharLib 1.0.0 writes

These facts were read in CharLib 1.0.0's source (`charlib/characterizer/TestManager.py` and `charlib/liberty/cell.py`) and not run. Its flop step writes clock-to-Q delay and transition tables on the output and setup and hold tables on the data pin, all from the same runs. Its writer has only fixed `min_pulse_width_high` and `min_pulse_width_low` attributes, which its flop step never sets, and no recovery or removal group, so those kinds stay without a CharLib value even where CharLib runs.

Two hazards would remain behind the stops above. The probe that its setup and hold search calls reads a name `t` that it never defines, and the search takes the NameError for a failing probe, so its setup and hold would come out at the top of their search ranges without a run. Its delay is timed from the data edge (`trig v(vin)`), which lies the setup time ahead of the clock edge, and it names the output itself as the related pin.

PySpice 1.5, read in its source (`PySpice/Probe/WaveForm.py`), gives an analysis its node voltages, branch currents and device parameters, but not the results of the `.meas` lines that ngspice prints, and CharLib reads its settling time, delays, transitions and setup and hold from such results. That is where the `IndexError` above comes from.

## What was not run

The patched PySpice that CharLib's README names was not installed, and CharLib's Xyce back end was not tried.

CharLib wrote no Liberty file for sg13g2_dfrbp_1, sg13g2_dfrbpq_2, so no table of CharLib's could be held to the kit's there, and its cost per value is left open.
