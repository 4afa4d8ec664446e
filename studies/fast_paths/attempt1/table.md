<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py attempt1 build/study/attempt1 --workers 3: the qfg variant sized on the design file of 893fdda with [fast_path] detector_units = 3, pullup units = 30 and pulldown units = 20 (the design file of f1312cd), and run.py over its netlist with --hold x1.qg -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | 64.0 (3.3V 0mA 100p) at 0.366 MHz | 51.2 (3.3V 0.1mA 100p) at 5.01 MHz |
| slow_cold | 65.5 (3.3V 0mA 100p) at 0.324 MHz | 51.6 (3.3V 0.1mA 100p) at 5.24 MHz |
| slow_hot | 65.3 (3.3V 0mA 100p) at 0.277 MHz | 52.9 (3.3V 0.1mA 100p) at 4.03 MHz |
| fast_hot | 62.1 (3.3V 0mA 100p) at 0.427 MHz | 50.7 (3.3V 0.1mA 100p) at 4.73 MHz |
| fast_cold | 62.3 (3.3V 0mA 100p) at 0.498 MHz | 48.7 (3.3V 0.1mA 100p) at 6.12 MHz |
| ss_bcs_hot | 62.4 (3.3V 0mA 100p) at 0.428 MHz | 50.6 (3.3V 0.1mA 100p) at 4.73 MHz |
| ff_wcs_hot | 65.1 (3.3V 0mA 100p) at 0.277 MHz | 53.1 (3.3V 0.1mA 100p) at 4.04 MHz |
| ss_bcs_cold | 62.6 (3.3V 0mA 100p) at 0.497 MHz | 48.7 (3.3V 0.1mA 100p) at 6.07 MHz |
| ff_wcs_cold | 65.3 (3.3V 0mA 100p) at 0.324 MHz | 51.8 (3.3V 0.1mA 100p) at 5.28 MHz |
| worst | 62.1 (fast_hot 3.3V 0mA 100p) at 0.427 MHz | 48.7 (ss_bcs_cold 3.3V 0.1mA 100p) at 6.07 MHz |

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 63.8 (1.8V 100p) | 90.8 (1.8V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) |
| slow_cold | 57.3 (1.8V 100p) | 77.5 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 85.6 (1.8V 100p) | 116.0 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_hot | 75.0 (1.8V 100p) | 131.3 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_cold | 50.4 (1.8V 100p) | 99.7 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 76.5 (1.8V 100p) | 134.9 (1.8V 10p) | 0.0 (3.3V 100p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 114.9 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_cold | 51.8 (1.8V 100p) | 100.8 (1.8V 10p) | 0.0 (3.3V 100p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_cold | 55.7 (1.8V 100p) | 75.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 85.6 (slow_hot 1.8V 100p) | 134.9 (ss_bcs_hot 1.8V 10p) | 0.0 (slow_hot 3.3V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.533 (0.1mA 50p) | 0.081 (0.1mA 100p) | 333.2 (0.1mA 50p) | 1118.8 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 28.2 (0.1mA 100p) | 0.1 (10mA 10p) |
| slow_cold | 1.727 (0.1mA 10p) | -0.033 (0.1mA 100p) | 526.5 (0.1mA 10p) | 1232.7 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 180.3 (0.1mA 100p) | 2.1 (10mA 10p) |
| slow_hot | 1.519 (0.1mA 50p) | 0.063 (0.1mA 100p) | 318.4 (0.1mA 50p) | 1137.1 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.9 (0.1mA 100p) | 62.7 (0.1mA 100p) | 5.7 (0.1mA 100p) |
| fast_hot | 1.479 (0.1mA 100p) | 0.273 (0.1mA 100p) | 279.0 (0.1mA 100p) | 927.7 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (0.1mA 100p) | 0.4 (0.1mA 50p) | 0.0 (10mA 10p) |
| fast_cold | 1.567 (0.1mA 10p) | 0.139 (0.1mA 100p) | 366.9 (0.1mA 10p) | 1060.7 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 1.0 (0.1mA 50p) | 0.0 (10mA 10p) |
| ss_bcs_hot | 1.508 (0.1mA 50p) | 0.292 (0.1mA 100p) | 307.2 (0.1mA 50p) | 908.5 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (0.1mA 10p) | 0.7 (0.1mA 50p) | 0.0 (10mA 10p) |
| ff_wcs_hot | 1.478 (0.1mA 100p) | 0.055 (0.1mA 100p) | 277.6 (0.1mA 100p) | 1145.7 (0.1mA 100p) | 0.0 (0.1mA 50p) | 163.1 (0.1mA 100p) | 43.4 (0.1mA 50p) | 193.9 (0.1mA 100p) |
| ss_bcs_cold | 1.583 (0.1mA 50p) | 0.155 (0.1mA 100p) | 382.6 (0.1mA 50p) | 1044.9 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 3.0 (0.1mA 100p) | 0.0 (10mA 10p) |
| ff_wcs_cold | 1.694 (0.1mA 10p) | -0.041 (0.1mA 100p) | 493.9 (0.1mA 10p) | 1241.2 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.7 (0.1mA 100p) | 139.1 (0.1mA 100p) | 10.3 (0.1mA 100p) |
| worst | 1.727 (slow_cold 0.1mA 10p) | -0.041 (ff_wcs_cold 0.1mA 100p) | 526.5 (slow_cold 0.1mA 10p) | 1241.2 (ff_wcs_cold 0.1mA 100p) | 0.0 (slow_cold 0.1mA 10p) | 163.1 (ff_wcs_hot 0.1mA 100p) | 180.3 (slow_cold 0.1mA 100p) | 193.9 (ff_wcs_hot 0.1mA 100p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.572 (3.3V 10p) | 1.200 (3.3V 10p) | -20.5 (3.3V 100p) |
| slow_cold | 1.651 (3.3V 10p) | 1.200 (3.3V 10p) | -56.8 (3.3V 100p) |
| slow_hot | 1.671 (3.3V 10p) | 1.200 (3.3V 10p) | 65.4 (3.3V 50p) |
| fast_hot | 1.555 (3.3V 10p) | 1.200 (3.3V 10p) | 69.7 (3.3V 100p) |
| fast_cold | 1.547 (3.3V 10p) | 1.200 (3.3V 10p) | -35.9 (3.3V 100p) |
| ss_bcs_hot | 1.571 (3.3V 10p) | 1.200 (1.8V 10p) | 45.2 (3.3V 100p) |
| ff_wcs_hot | 1.684 (3.3V 10p) | 1.200 (3.3V 10p) | 91.7 (3.3V 100p) |
| ss_bcs_cold | 1.594 (3.3V 10p) | 1.200 (3.3V 10p) | -43.6 (3.3V 100p) |
| ff_wcs_cold | 1.593 (3.3V 100p) | 1.200 (3.3V 10p) | -43.7 (3.3V 100p) |
| worst | 1.684 (ff_wcs_hot 3.3V 10p) | 1.200 (fast_hot 3.3V 10p) | -56.8 (slow_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.749 (3.3V 100p) | 1.200 (3.3V 100p) | 8.9 (3.3V 100p) |
| slow_cold | 1.740 (3.3V 100p) | 1.200 (3.3V 100p) | -38.4 (3.3V 100p) |
| slow_hot | 1.899 (3.3V 100p) | 1.234 (1.8V 100p) | 69.3 (3.3V 100p) |
| fast_hot | 1.626 (3.3V 100p) | 1.092 (1.8V 100p) | 86.0 (3.3V 100p) |
| fast_cold | 1.503 (3.3V 100p) | 1.200 (3.3V 100p) | -25.9 (3.3V 100p) |
| ss_bcs_hot | 1.678 (3.3V 100p) | 1.068 (1.8V 100p) | 64.2 (3.3V 100p) |
| ff_wcs_hot | 1.846 (3.3V 100p) | 1.214 (1.8V 100p) | 92.8 (3.3V 100p) |
| ss_bcs_cold | 1.536 (3.3V 100p) | 1.200 (3.3V 100p) | -38.1 (3.3V 100p) |
| ff_wcs_cold | 1.714 (3.3V 100p) | 1.200 (3.3V 100p) | -23.1 (3.3V 100p) |
| worst | 1.899 (slow_hot 3.3V 100p) | 1.068 (ss_bcs_hot 1.8V 100p) | -38.4 (slow_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.645 (3.3V 0mA) | -0.132 (1.8V 10mA) | -74.7 (1.8V 0mA) |
| fast_hot | 1.495 (3.3V 0mA) | -0.260 (1.8V 10mA) | -297.0 (1.8V 0mA) |
| ss_bcs_hot | 1.480 (3.3V 0mA) | -0.116 (1.8V 10mA) | -36.1 (1.8V 0mA) |
| ff_wcs_hot | 1.672 (3.3V 0mA) | -0.276 (1.8V 10mA) | -282.5 (1.8V 0mA) |
| worst | 1.672 (ff_wcs_hot 3.3V 0mA) | -0.276 (ff_wcs_hot 1.8V 10mA) | -297.0 (fast_hot 1.8V 0mA) |

## dc

| Corner | iq_ua | vout |
|---|---|---|
| typical | 54.6 (3.3V) | 1.200 (3.3V) |
| slow_cold | 42.6 (3.3V) | 1.200 (3.3V) |
| slow_hot | 57.8 (3.3V) | 1.200 (3.3V) |
| fast_hot | 75.6 (3.3V) | 1.200 (3.3V) |
| fast_cold | 55.7 (3.3V) | 1.200 (3.3V) |
| ss_bcs_hot | 77.2 (3.3V) | 1.200 (1.8V) |
| ff_wcs_hot | 56.9 (3.3V) | 1.200 (3.3V) |
| ss_bcs_cold | 56.5 (3.3V) | 1.200 (1.8V) |
| ff_wcs_cold | 42.2 (3.3V) | 1.200 (3.3V) |
| worst | 77.2 (ss_bcs_hot 3.3V) | 1.200 (fast_hot 3.3V) |
