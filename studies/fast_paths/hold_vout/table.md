<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py hold_vout build/study/hold_vout --workers 2, with attempts.toml and the design file of f1312cd: the qfg variant sized, its netlist edited as the attempt says, and run.py over it with --hold x1.qg -->

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.554 (3.3V 10p) | 1.200 (3.3V 10p) | 69.1 (3.3V 100p) |
| slow_cold | 1.650 (3.3V 10p) | 1.200 (3.3V 10p) | -57.2 (3.3V 100p) |
| ff_wcs_hot | 1.684 (3.3V 10p) | 1.200 (3.3V 10p) | 91.6 (3.3V 100p) |
| slow_hot | 1.668 (3.3V 10p) | 1.200 (3.3V 10p) | 66.0 (3.3V 50p) |
| worst | 1.684 (ff_wcs_hot 3.3V 10p) | 1.200 (fast_hot 3.3V 10p) | -57.2 (slow_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| fast_hot | 1.642 (3.3V 100p) | 1.179 (1.8V 100p) | 89.3 (3.3V 100p) |
| slow_cold | 1.700 (3.3V 100p) | 1.200 (3.3V 100p) | -33.1 (3.3V 100p) |
| ff_wcs_hot | 1.861 (3.3V 100p) | 1.200 (3.3V 100p) | 95.8 (3.3V 100p) |
| slow_hot | 1.927 (3.3V 100p) | 1.200 (3.3V 100p) | 76.3 (3.3V 100p) |
| worst | 1.927 (slow_hot 3.3V 100p) | 1.179 (fast_hot 1.8V 100p) | -33.1 (slow_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| fast_hot | 1.597 (3.3V 10mA) | 0.674 (1.8V 10mA) | -298.7 (1.8V 0mA) |
| ff_wcs_hot | 1.722 (3.3V 10mA) | 0.636 (1.8V 10mA) | -284.6 (1.8V 0mA) |
| slow_hot | 1.698 (3.3V 10mA) | 0.685 (1.8V 10mA) | -77.9 (1.8V 0mA) |
| worst | 1.722 (ff_wcs_hot 3.3V 10mA) | 0.636 (ff_wcs_hot 1.8V 10mA) | -298.7 (fast_hot 1.8V 0mA) |
