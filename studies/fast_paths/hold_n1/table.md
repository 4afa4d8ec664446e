<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py hold_n1 build/study/hold_n1 --workers 2, with attempts.toml and the design file of f1312cd: the qfg variant sized, its netlist edited as the attempt says, and run.py over it with --hold x1.qg -->

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| fast_hot | 75.0 (1.8V 100p) | 134.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_cold | 57.3 (1.8V 100p) | 81.4 (3.3V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 130.5 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 85.6 (1.8V 100p) | 136.3 (3.3V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 85.6 (slow_hot 1.8V 100p) | 136.3 (slow_hot 3.3V 100p) | 0.0 (fast_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.514 (3.3V 10p) | 1.200 (3.3V 100p) | 71.2 (3.3V 100p) |
| slow_cold | 1.662 (3.3V 10p) | 1.200 (3.3V 10p) | -51.6 (3.3V 100p) |
| ff_wcs_hot | 1.638 (3.3V 50p) | 1.200 (3.3V 10p) | 92.9 (3.3V 100p) |
| slow_hot | 1.634 (3.3V 10p) | 1.200 (3.3V 50p) | 66.2 (3.3V 50p) |
| worst | 1.662 (slow_cold 3.3V 10p) | 1.200 (fast_hot 3.3V 100p) | -51.6 (slow_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.716 (3.3V 100p) | 1.200 (1.8V 100p) | 89.5 (3.3V 100p) |
| slow_cold | 1.704 (3.3V 100p) | 1.200 (3.3V 100p) | -32.4 (3.3V 100p) |
| ff_wcs_hot | 1.886 (3.3V 100p) | 1.200 (3.3V 100p) | 100.4 (3.3V 100p) |
| slow_hot | 1.918 (3.3V 100p) | 1.200 (3.3V 100p) | 79.8 (3.3V 100p) |
| worst | 1.918 (slow_hot 3.3V 100p) | 1.200 (ff_wcs_hot 3.3V 100p) | -32.4 (slow_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| fast_hot | 2.174 (3.3V 10mA) | 1.200 (3.3V 0mA) | -219.3 (1.8V 0mA) |
| ff_wcs_hot | 2.407 (3.3V 10mA) | 1.200 (3.3V 0mA) | -261.7 (1.8V 0mA) |
| slow_hot | 2.365 (3.3V 10mA) | 1.200 (3.3V 0mA) | -52.1 (1.8V 0mA) |
| worst | 2.407 (ff_wcs_hot 3.3V 10mA) | 1.200 (fast_hot 3.3V 0mA) | -261.7 (ff_wcs_hot 1.8V 0mA) |
