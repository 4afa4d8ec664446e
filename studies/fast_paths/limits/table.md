<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py limits build/study/limits --workers 2, with attempts.toml and the design file of f1312cd: the qfg variant sized, its netlist edited as the attempt says, and run.py over it with --hold x1.qg -->

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| fast_hot | 75.2 (1.8V 100p) | 138.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_cold | 57.4 (1.8V 100p) | 162.4 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 210.1 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.1 (1.8V 10p) |
| slow_hot | 85.7 (1.8V 100p) | 213.3 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.1 (1.8V 10p) |
| worst | 85.7 (slow_hot 1.8V 100p) | 213.3 (slow_hot 1.8V 10p) | 0.0 (ff_wcs_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.1 (slow_hot 1.8V 10p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.382 (3.3V 100p) | 1.200 (3.3V 10p) | 104.3 (3.3V 100p) |
| slow_cold | 1.511 (3.3V 100p) | 1.200 (3.3V 10p) | 34.9 (3.3V 100p) |
| ff_wcs_hot | 1.453 (3.3V 10p) | 1.200 (3.3V 10p) | 113.3 (3.3V 100p) |
| slow_hot | 1.491 (3.3V 100p) | 1.200 (3.3V 10p) | 117.2 (3.3V 100p) |
| worst | 1.511 (slow_cold 3.3V 100p) | 1.200 (fast_hot 3.3V 10p) | 34.9 (slow_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.382 (3.3V 100p) | 1.200 (3.3V 100p) | 104.1 (3.3V 100p) |
| slow_cold | 1.511 (3.3V 100p) | 1.200 (3.3V 100p) | 34.7 (3.3V 100p) |
| ff_wcs_hot | 1.452 (3.3V 100p) | 1.200 (3.3V 100p) | 113.2 (3.3V 100p) |
| slow_hot | 1.490 (3.3V 100p) | 1.200 (3.3V 100p) | 117.3 (3.3V 100p) |
| worst | 1.511 (slow_cold 3.3V 100p) | 1.200 (fast_hot 3.3V 100p) | 34.7 (slow_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| fast_hot | 1.542 (3.3V 0mA) | 1.200 (3.3V 0mA) | -218.9 (1.8V 0mA) |
| ff_wcs_hot | 1.622 (1.8V 0mA) | 1.200 (3.3V 0mA) | -253.9 (1.8V 0mA) |
| slow_hot | 1.512 (1.8V 0mA) | 1.200 (3.3V 0mA) | -16.0 (1.8V 0mA) |
| worst | 1.622 (ff_wcs_hot 1.8V 0mA) | 1.200 (fast_hot 3.3V 0mA) | -253.9 (ff_wcs_hot 1.8V 0mA) |
