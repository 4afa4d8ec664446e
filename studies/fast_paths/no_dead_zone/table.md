<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py no_dead_zone build/study/no_dead_zone --workers 2, with attempts.toml and the design file of f1312cd: the qfg variant sized, MFL removed from its netlist, and run.py over it with --hold x1.qg -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | -132.9 (3.3V 0mA 100p) at 1.36 MHz | -12.5 (3.3V 0mA 10p) at 3.22 MHz |
| slow_cold | -116.6 (3.3V 0mA 100p) at 1.42 MHz | -10.3 (3.3V 0mA 10p) at 3.43 MHz |
| slow_hot | -143.9 (3.3V 0mA 100p) at 0.986 MHz | -17.4 (3.3V 0mA 10p) at 2.26 MHz |
| fast_hot | -95.6 (3.3V 0mA 100p) at 1.34 MHz | -9.3 (3.3V 0mA 10p) at 3.19 MHz |
| fast_cold | -129.8 (3.3V 0mA 100p) at 1.87 MHz | -9.3 (3.3V 0mA 100p) at 1.68 MHz |
| ss_bcs_hot | -137.0 (3.3V 0mA 100p) at 1.32 MHz | -14.4 (3.3V 0mA 10p) at 3.04 MHz |
| ff_wcs_hot | -104.1 (3.3V 0mA 100p) at 0.997 MHz | -13.7 (3.3V 0mA 10p) at 2.33 MHz |
| ss_bcs_cold | -179.5 (1.8V 0mA 10p) at 4.69 MHz | -9.2 (3.3V 0mA 100p) at 1.68 MHz |
| ff_wcs_cold | -117.2 (3.3V 0mA 100p) at 1.42 MHz | -9.9 (3.3V 0mA 10p) at 3.42 MHz |
| worst | -179.5 (ss_bcs_cold 1.8V 0mA 10p) at 4.69 MHz | -17.4 (slow_hot 3.3V 0mA 10p) at 2.26 MHz |

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 55.3 (1.8V 100p) | 58.6 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) | 0.0 (1.8V 10p) |
| slow_cold | 49.2 (1.8V 100p) | 54.7 (1.8V 10p) | 0.0 (3.3V 10p) | 0.1 (1.8V 100p) | 0.1 (1.8V 10p) |
| slow_hot | 78.0 (1.8V 100p) | 84.3 (1.8V 10p) | 0.0 (1.8V 100p) | 0.2 (1.8V 100p) | 0.2 (1.8V 10p) |
| fast_hot | 66.5 (1.8V 100p) | 64.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) | 0.0 (1.8V 10p) |
| fast_cold | 42.6 (1.8V 100p) | 41.5 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 50p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 89.5 (1.8V 100p) | 66.4 (1.8V 10p) | 0.0 (1.8V 100p) | 0.2 (1.8V 100p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 72.8 (1.8V 100p) | 81.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.2 (1.8V 100p) | 0.2 (1.8V 10p) |
| ss_bcs_cold | 44.2 (1.8V 100p) | 42.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 50p) | 0.0 (1.8V 10p) |
| ff_wcs_cold | 47.6 (1.8V 100p) | 53.7 (1.8V 10p) | 0.0 (3.3V 10p) | 0.1 (1.8V 100p) | 0.1 (1.8V 10p) |
| worst | 89.5 (ss_bcs_hot 1.8V 100p) | 84.3 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 100p) | 0.2 (slow_hot 1.8V 100p) | 0.2 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.516 (0.1mA 50p) | 0.162 (0.1mA 100p) | 316.1 (0.1mA 50p) | 1038.2 (0.1mA 100p) | 0.1 (0.1mA 100p) | 0.0 (0.1mA 100p) | 66.7 (0.1mA 100p) | 1.8 (0.1mA 100p) |
| slow_cold | 1.715 (0.1mA 10p) | 0.008 (0.1mA 100p) | 515.1 (0.1mA 10p) | 1192.4 (0.1mA 100p) | 0.5 (0.1mA 100p) | 0.0 (10mA 10p) | 153.5 (0.1mA 100p) | 7.9 (0.1mA 100p) |
| slow_hot | 1.474 (0.1mA 50p) | 0.156 (0.1mA 100p) | 273.4 (0.1mA 50p) | 1044.4 (0.1mA 100p) | 0.8 (0.1mA 100p) | 0.2 (0.1mA 100p) | 112.4 (0.1mA 100p) | 8.0 (0.1mA 100p) |
| fast_hot | 1.437 (0.1mA 50p) | 0.387 (0.1mA 100p) | 236.5 (0.1mA 50p) | 813.5 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (10mA 100p) | 2.4 (0.1mA 50p) | 0.5 (0.1mA 100p) |
| fast_cold | 1.576 (0.1mA 10p) | 0.212 (0.1mA 100p) | 375.6 (0.1mA 10p) | 987.8 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 30.5 (0.1mA 100p) | 0.2 (0.1mA 100p) |
| ss_bcs_hot | 1.434 (0.1mA 100p) | 0.409 (0.1mA 100p) | 234.3 (0.1mA 100p) | 791.4 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.0 (10mA 10p) | 18.2 (0.1mA 100p) | 0.6 (10mA 10p) |
| ff_wcs_hot | 1.450 (0.1mA 100p) | 0.144 (0.1mA 100p) | 249.4 (0.1mA 100p) | 1056.1 (0.1mA 100p) | 0.4 (0.1mA 50p) | 11.7 (0.1mA 100p) | 26.5 (0.1mA 100p) | 23.4 (0.1mA 100p) |
| ss_bcs_cold | 1.625 (0.1mA 10p) | 0.233 (0.1mA 100p) | 424.9 (0.1mA 10p) | 967.5 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.0 (10mA 10p) | 89.1 (0.1mA 100p) | 0.2 (0.1mA 100p) |
| ff_wcs_cold | 1.664 (0.1mA 10p) | -0.002 (0.1mA 100p) | 464.5 (0.1mA 10p) | 1201.6 (0.1mA 100p) | 0.3 (0.1mA 100p) | 0.2 (0.1mA 100p) | 107.6 (0.1mA 100p) | 13.3 (0.1mA 100p) |
| worst | 1.715 (slow_cold 0.1mA 10p) | -0.002 (ff_wcs_cold 0.1mA 100p) | 515.1 (slow_cold 0.1mA 10p) | 1201.6 (ff_wcs_cold 0.1mA 100p) | 0.8 (slow_hot 0.1mA 100p) | 11.7 (ff_wcs_hot 0.1mA 100p) | 153.5 (slow_cold 0.1mA 100p) | 23.4 (ff_wcs_hot 0.1mA 100p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.596 (3.3V 10p) | 1.261 (1.8V 50p) | 5.8 (3.3V 50p) |
| slow_cold | 1.683 (3.3V 10p) | 1.294 (1.8V 10p) | -38.5 (3.3V 100p) |
| slow_hot | 1.721 (3.3V 10p) | 1.115 (1.8V 10p) | 78.8 (3.3V 100p) |
| fast_hot | 1.620 (3.3V 10p) | 1.092 (1.8V 100p) | 98.0 (3.3V 100p) |
| fast_cold | 1.550 (3.3V 10p) | 1.272 (3.3V 50p) | -29.3 (3.3V 50p) |
| ss_bcs_hot | 1.589 (3.3V 10p) | 1.007 (1.8V 50p) | 70.8 (3.3V 100p) |
| ff_wcs_hot | 1.762 (3.3V 10p) | 1.164 (3.3V 10p) | 106.5 (3.3V 100p) |
| ss_bcs_cold | 1.590 (3.3V 10p) | 1.139 (3.3V 10p) | -43.2 (3.3V 50p) |
| ff_wcs_cold | 1.649 (3.3V 10p) | 1.104 (3.3V 10p) | -32.8 (3.3V 100p) |
| worst | 1.762 (ff_wcs_hot 3.3V 10p) | 1.007 (ss_bcs_hot 1.8V 50p) | -43.2 (ss_bcs_cold 3.3V 50p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.822 (3.3V 100p) | 1.152 (3.3V 100p) | 17.1 (3.3V 100p) |
| slow_cold | 1.728 (3.3V 100p) | 1.188 (3.3V 100p) | -36.5 (3.3V 100p) |
| slow_hot | 1.941 (3.3V 100p) | 0.794 (1.8V 100p) | 90.5 (3.3V 100p) |
| fast_hot | 1.602 (3.3V 100p) | 0.708 (1.8V 100p) | 108.1 (3.3V 100p) |
| fast_cold | 1.537 (3.3V 100p) | 1.160 (3.3V 100p) | -22.4 (3.3V 100p) |
| ss_bcs_hot | 1.565 (3.3V 100p) | 0.536 (1.8V 100p) | 86.4 (3.3V 100p) |
| ff_wcs_hot | 1.918 (3.3V 100p) | 0.989 (1.8V 100p) | 113.0 (3.3V 100p) |
| ss_bcs_cold | 1.553 (3.3V 100p) | 1.132 (1.8V 100p) | -27.3 (3.3V 100p) |
| ff_wcs_cold | 1.709 (3.3V 100p) | 1.169 (1.8V 100p) | -21.5 (3.3V 100p) |
| worst | 1.941 (slow_hot 3.3V 100p) | 0.536 (ss_bcs_hot 1.8V 100p) | -36.5 (slow_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.670 (3.3V 0mA) | -0.227 (1.8V 10mA) | 78.5 (3.3V 0mA) |
| fast_hot | 1.586 (3.3V 0mA) | -0.358 (1.8V 10mA) | -48.1 (3.3V 0mA) |
| ss_bcs_hot | 1.537 (3.3V 0mA) | -0.284 (1.8V 10mA) | 71.0 (3.3V 0mA) |
| ff_wcs_hot | 1.723 (3.3V 0mA) | -0.347 (1.8V 10mA) | -235.0 (1.8V 0mA) |
| worst | 1.723 (ff_wcs_hot 3.3V 0mA) | -0.358 (fast_hot 1.8V 10mA) | -235.0 (ff_wcs_hot 1.8V 0mA) |

## dc

| Corner | iq_ua | vout |
|---|---|---|
| typical | 45.8 (3.3V) | 1.200 (3.3V) |
| slow_cold | 36.5 (3.3V) | 1.200 (3.3V) |
| slow_hot | 48.2 (3.3V) | 1.200 (1.8V) |
| fast_hot | 62.2 (3.3V) | 1.200 (1.8V) |
| fast_cold | 47.0 (3.3V) | 1.200 (3.3V) |
| ss_bcs_hot | 64.3 (3.3V) | 1.200 (1.8V) |
| ff_wcs_hot | 46.8 (3.3V) | 1.200 (3.3V) |
| ss_bcs_cold | 48.5 (3.3V) | 1.200 (1.8V) |
| ff_wcs_cold | 35.5 (3.3V) | 1.200 (3.3V) |
| worst | 64.3 (ss_bcs_hot 3.3V) | 1.200 (ss_bcs_hot 1.8V) |
