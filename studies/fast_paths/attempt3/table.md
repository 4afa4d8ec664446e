<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py attempt3 build/study/attempt3 --workers 4: the qfg variant sized on the design file of 893fdda with [fast_path] detector_units = 4, pullup units = 40 and pulldown units = 40, and run.py over its netlist with --hold x1.qg -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | 63.8 (3.3V 0mA 100p) at 0.365 MHz | 50.9 (3.3V 0.1mA 100p) at 5.00 MHz |
| slow_cold | 65.3 (3.3V 0mA 100p) at 0.322 MHz | 51.4 (3.3V 0.1mA 100p) at 5.23 MHz |
| slow_hot | 65.1 (3.3V 0mA 100p) at 0.276 MHz | 52.7 (3.3V 0.1mA 100p) at 4.03 MHz |
| fast_hot | 61.9 (3.3V 0mA 100p) at 0.425 MHz | 50.5 (3.3V 0.1mA 100p) at 4.73 MHz |
| fast_cold | 62.1 (3.3V 0mA 100p) at 0.495 MHz | 48.4 (3.3V 0.1mA 100p) at 6.11 MHz |
| ss_bcs_hot | 62.2 (3.3V 0mA 100p) at 0.426 MHz | 50.4 (3.3V 0.1mA 100p) at 4.73 MHz |
| ff_wcs_hot | 65.0 (3.3V 0mA 100p) at 0.275 MHz | 52.9 (3.3V 0.1mA 100p) at 4.04 MHz |
| ss_bcs_cold | 62.4 (3.3V 0mA 100p) at 0.494 MHz | 48.4 (3.3V 0.1mA 100p) at 6.07 MHz |
| ff_wcs_cold | 65.1 (3.3V 0mA 100p) at 0.322 MHz | 51.6 (3.3V 0.1mA 100p) at 5.28 MHz |
| worst | 61.9 (fast_hot 3.3V 0mA 100p) at 0.425 MHz | 48.4 (ss_bcs_cold 3.3V 0.1mA 100p) at 6.07 MHz |

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 63.9 (1.8V 100p) | 89.6 (1.8V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) |
| slow_cold | 57.4 (1.8V 100p) | 72.9 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 85.7 (1.8V 100p) | 106.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_hot | 75.1 (1.8V 100p) | 131.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_cold | 50.5 (1.8V 100p) | 99.9 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 76.6 (1.8V 100p) | 134.8 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 105.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_cold | 51.8 (1.8V 100p) | 100.8 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (3.3V 10p) |
| ff_wcs_cold | 55.7 (1.8V 100p) | 70.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 85.7 (slow_hot 1.8V 100p) | 134.8 (ss_bcs_hot 1.8V 10p) | 0.0 (slow_hot 3.3V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.677 (0.1mA 10p) | 0.065 (0.1mA 100p) | 476.9 (0.1mA 10p) | 1134.9 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.0 (0.1mA 10p) | 227.4 (0.1mA 100p) | 0.1 (0.1mA 10p) |
| slow_cold | 1.784 (0.1mA 10p) | -0.050 (0.1mA 100p) | 584.0 (0.1mA 10p) | 1250.0 (0.1mA 100p) | 21.0 (0.1mA 100p) | 0.0 (0.1mA 10p) | 651.5 (0.1mA 10p) | 4.0 (0.1mA 10p) |
| slow_hot | 1.537 (0.1mA 10p) | 0.059 (0.1mA 100p) | 336.9 (0.1mA 10p) | 1140.7 (0.1mA 100p) | 0.9 (0.1mA 10p) | 1.8 (0.1mA 100p) | 283.8 (0.1mA 50p) | 6.0 (0.1mA 100p) |
| fast_hot | 1.513 (0.1mA 10p) | 0.300 (0.1mA 100p) | 312.9 (0.1mA 10p) | 900.6 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 1.9 (0.1mA 50p) | 0.0 (10mA 50p) |
| fast_cold | 1.697 (0.1mA 10p) | 0.122 (0.1mA 100p) | 497.2 (0.1mA 10p) | 1078.2 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 229.9 (0.1mA 100p) | 0.0 (0.1mA 10p) |
| ss_bcs_hot | 1.535 (0.1mA 10p) | 0.318 (0.1mA 100p) | 334.9 (0.1mA 10p) | 882.3 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 24.1 (0.1mA 10p) | 0.0 (10mA 10p) |
| ff_wcs_hot | 1.520 (0.1mA 10p) | 0.058 (0.1mA 100p) | 320.2 (0.1mA 10p) | 1142.5 (0.1mA 100p) | 0.1 (0.1mA 50p) | 330.8 (0.1mA 50p) | 202.5 (0.1mA 50p) | 339.8 (0.1mA 50p) |
| ss_bcs_cold | 1.698 (0.1mA 10p) | 0.135 (0.1mA 100p) | 498.4 (0.1mA 10p) | 1065.1 (0.1mA 100p) | 162.9 (0.1mA 100p) | 0.0 (0.1mA 10p) | 278.8 (0.1mA 100p) | 0.0 (10mA 10p) |
| ff_wcs_cold | 1.723 (0.1mA 10p) | -0.060 (0.1mA 100p) | 522.7 (0.1mA 10p) | 1259.8 (0.1mA 100p) | 6.0 (0.1mA 100p) | 165.9 (0.1mA 100p) | 271.8 (0.1mA 50p) | 263.1 (0.1mA 100p) |
| worst | 1.784 (slow_cold 0.1mA 10p) | -0.060 (ff_wcs_cold 0.1mA 100p) | 584.0 (slow_cold 0.1mA 10p) | 1259.8 (ff_wcs_cold 0.1mA 100p) | 162.9 (ss_bcs_cold 0.1mA 100p) | 330.8 (ff_wcs_hot 0.1mA 50p) | 651.5 (slow_cold 0.1mA 10p) | 339.8 (ff_wcs_hot 0.1mA 50p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.592 (3.3V 10p) | 1.200 (3.3V 10p) | -25.1 (3.3V 100p) |
| slow_cold | 1.670 (3.3V 10p) | 1.200 (3.3V 10p) | -52.8 (3.3V 100p) |
| slow_hot | 1.748 (3.3V 10p) | 1.200 (3.3V 10p) | 49.1 (3.3V 100p) |
| fast_hot | 1.609 (3.3V 10p) | 1.200 (1.8V 100p) | 49.5 (3.3V 100p) |
| fast_cold | 1.567 (3.3V 10p) | 1.200 (3.3V 10p) | -52.0 (3.3V 100p) |
| ss_bcs_hot | 1.601 (3.3V 10p) | 1.200 (1.8V 10p) | 21.7 (3.3V 100p) |
| ff_wcs_hot | 1.799 (3.3V 50p) | 1.200 (3.3V 10p) | 60.5 (3.3V 100p) |
| ss_bcs_cold | 1.616 (3.3V 10p) | 1.200 (3.3V 10p) | -55.5 (3.3V 100p) |
| ff_wcs_cold | 1.652 (3.3V 10p) | 1.200 (3.3V 10p) | -41.7 (3.3V 100p) |
| worst | 1.799 (ff_wcs_hot 3.3V 50p) | 1.200 (ss_bcs_hot 1.8V 10p) | -55.5 (ss_bcs_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 2.005 (3.3V 100p) | 1.200 (3.3V 100p) | -12.8 (3.3V 100p) |
| slow_cold | 1.938 (3.3V 100p) | 1.200 (3.3V 100p) | -53.5 (3.3V 100p) |
| slow_hot | 1.774 (3.3V 100p) | 1.079 (1.8V 100p) | 45.7 (3.3V 100p) |
| fast_hot | 1.442 (3.3V 100p) | 0.901 (1.8V 100p) | 65.5 (3.3V 100p) |
| fast_cold | 1.730 (3.3V 100p) | 1.200 (3.3V 100p) | -56.0 (3.3V 100p) |
| ss_bcs_hot | 1.482 (3.3V 100p) | 0.939 (1.8V 100p) | 39.0 (3.3V 100p) |
| ff_wcs_hot | 1.721 (3.3V 100p) | 1.036 (1.8V 100p) | 74.3 (3.3V 100p) |
| ss_bcs_cold | 1.720 (3.3V 100p) | 1.200 (3.3V 100p) | -68.3 (3.3V 100p) |
| ff_wcs_cold | 1.964 (3.3V 100p) | 1.200 (3.3V 100p) | -41.3 (3.3V 100p) |
| worst | 2.005 (typical 3.3V 100p) | 0.901 (fast_hot 1.8V 100p) | -68.3 (ss_bcs_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.715 (3.3V 0mA) | -0.162 (1.8V 10mA) | -244.8 (1.8V 0mA) |
| fast_hot | 1.568 (3.3V 0mA) | -0.295 (1.8V 10mA) | -335.0 (1.8V 0mA) |
| ss_bcs_hot | 1.549 (3.3V 0mA) | -0.145 (1.8V 10mA) | -280.5 (1.8V 0mA) |
| ff_wcs_hot | 1.778 (3.3V 0mA) | -0.314 (1.8V 10mA) | -367.0 (1.8V 0mA) |
| worst | 1.778 (ff_wcs_hot 3.3V 0mA) | -0.314 (ff_wcs_hot 1.8V 10mA) | -367.0 (ff_wcs_hot 1.8V 0mA) |

## dc

| Corner | iq_ua | vout |
|---|---|---|
| typical | 54.8 (3.3V) | 1.200 (3.3V) |
| slow_cold | 42.6 (3.3V) | 1.200 (3.3V) |
| slow_hot | 57.9 (3.3V) | 1.200 (3.3V) |
| fast_hot | 75.7 (3.3V) | 1.200 (3.3V) |
| fast_cold | 55.8 (3.3V) | 1.200 (3.3V) |
| ss_bcs_hot | 77.3 (3.3V) | 1.200 (1.8V) |
| ff_wcs_hot | 57.0 (3.3V) | 1.200 (3.3V) |
| ss_bcs_cold | 56.6 (3.3V) | 1.200 (1.8V) |
| ff_wcs_cold | 42.3 (3.3V) | 1.200 (3.3V) |
| worst | 77.3 (ss_bcs_hot 3.3V) | 1.200 (fast_hot 3.3V) |
