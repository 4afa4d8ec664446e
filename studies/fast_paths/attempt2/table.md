<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py attempt2 build/study/attempt2 --workers 3: the qfg variant sized on the design file of 893fdda with [fast_path] detector_units = 4, pullup units = 40 and pulldown units = 20, and run.py over its netlist with --hold x1.qg -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | 63.9 (3.3V 0mA 100p) at 0.365 MHz | 50.9 (3.3V 0.1mA 100p) at 5.01 MHz |
| slow_cold | 65.3 (3.3V 0mA 100p) at 0.322 MHz | 51.4 (3.3V 0.1mA 100p) at 5.24 MHz |
| slow_hot | 65.1 (3.3V 0mA 100p) at 0.276 MHz | 52.7 (3.3V 0.1mA 100p) at 4.03 MHz |
| fast_hot | 61.9 (3.3V 0mA 100p) at 0.425 MHz | 50.5 (3.3V 0.1mA 100p) at 4.74 MHz |
| fast_cold | 62.1 (3.3V 0mA 100p) at 0.494 MHz | 48.4 (3.3V 0.1mA 100p) at 6.12 MHz |
| ss_bcs_hot | 62.2 (3.3V 0mA 100p) at 0.426 MHz | 50.4 (3.3V 0.1mA 100p) at 4.73 MHz |
| ff_wcs_hot | 65.0 (3.3V 0mA 100p) at 0.275 MHz | 52.9 (3.3V 0.1mA 100p) at 4.04 MHz |
| ss_bcs_cold | 62.4 (3.3V 0mA 100p) at 0.494 MHz | 48.4 (3.3V 0.1mA 100p) at 6.07 MHz |
| ff_wcs_cold | 65.1 (3.3V 0mA 100p) at 0.322 MHz | 51.6 (3.3V 0.1mA 100p) at 5.28 MHz |
| worst | 61.9 (fast_hot 3.3V 0mA 100p) at 0.425 MHz | 48.4 (ss_bcs_cold 3.3V 0.1mA 100p) at 6.07 MHz |

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 63.8 (1.8V 100p) | 90.2 (1.8V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) |
| slow_cold | 57.3 (1.8V 100p) | 72.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 85.6 (1.8V 100p) | 105.9 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_hot | 75.0 (1.8V 100p) | 130.9 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_cold | 50.4 (1.8V 100p) | 99.6 (1.8V 10p) | 0.0 (1.8V 50p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 76.5 (1.8V 100p) | 134.5 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 105.6 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_cold | 51.8 (1.8V 100p) | 100.5 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (3.3V 10p) |
| ff_wcs_cold | 55.7 (1.8V 100p) | 70.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 85.6 (slow_hot 1.8V 100p) | 134.5 (ss_bcs_hot 1.8V 10p) | 0.0 (slow_hot 3.3V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.668 (0.1mA 10p) | 0.080 (0.1mA 100p) | 468.1 (0.1mA 10p) | 1120.1 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 227.8 (0.1mA 100p) | 0.1 (10mA 10p) |
| slow_cold | 1.776 (0.1mA 10p) | -0.034 (0.1mA 100p) | 575.8 (0.1mA 10p) | 1234.2 (0.1mA 100p) | 20.7 (0.1mA 100p) | 0.0 (10mA 10p) | 329.8 (0.1mA 50p) | 2.3 (10mA 10p) |
| slow_hot | 1.527 (0.1mA 10p) | 0.062 (0.1mA 100p) | 326.9 (0.1mA 10p) | 1138.2 (0.1mA 100p) | 0.9 (0.1mA 10p) | 1.7 (0.1mA 100p) | 284.9 (0.1mA 50p) | 5.9 (0.1mA 100p) |
| fast_hot | 1.525 (0.1mA 10p) | 0.271 (0.1mA 100p) | 324.4 (0.1mA 10p) | 929.5 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 100p) | 1.9 (0.1mA 50p) | 0.0 (10mA 10p) |
| fast_cold | 1.747 (0.1mA 10p) | 0.138 (0.1mA 100p) | 547.4 (0.1mA 10p) | 1062.5 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 221.9 (0.1mA 100p) | 0.0 (10mA 50p) |
| ss_bcs_hot | 1.537 (0.1mA 10p) | 0.290 (0.1mA 100p) | 336.6 (0.1mA 10p) | 910.2 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 22.6 (0.1mA 10p) | 0.0 (10mA 10p) |
| ff_wcs_hot | 1.512 (0.1mA 10p) | 0.053 (0.1mA 100p) | 312.0 (0.1mA 10p) | 1146.8 (0.1mA 100p) | 0.1 (0.1mA 50p) | 319.1 (0.1mA 50p) | 204.8 (0.1mA 50p) | 340.3 (0.1mA 50p) |
| ss_bcs_cold | 1.758 (0.1mA 10p) | 0.154 (0.1mA 100p) | 557.5 (0.1mA 10p) | 1046.3 (0.1mA 100p) | 162.3 (0.1mA 100p) | 0.0 (0.1mA 10p) | 277.4 (0.1mA 100p) | 0.0 (10mA 10p) |
| ff_wcs_cold | 1.733 (0.1mA 10p) | -0.043 (0.1mA 100p) | 533.4 (0.1mA 10p) | 1243.1 (0.1mA 100p) | 5.8 (0.1mA 100p) | 248.5 (0.1mA 100p) | 267.7 (0.1mA 50p) | 264.9 (0.1mA 100p) |
| worst | 1.776 (slow_cold 0.1mA 10p) | -0.043 (ff_wcs_cold 0.1mA 100p) | 575.8 (slow_cold 0.1mA 10p) | 1243.1 (ff_wcs_cold 0.1mA 100p) | 162.3 (ss_bcs_cold 0.1mA 100p) | 319.1 (ff_wcs_hot 0.1mA 50p) | 329.8 (slow_cold 0.1mA 50p) | 340.3 (ff_wcs_hot 0.1mA 50p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.592 (3.3V 10p) | 1.200 (3.3V 10p) | -25.1 (3.3V 100p) |
| slow_cold | 1.663 (3.3V 10p) | 1.200 (3.3V 10p) | -52.8 (3.3V 100p) |
| slow_hot | 1.753 (3.3V 10p) | 1.200 (3.3V 10p) | 48.9 (3.3V 100p) |
| fast_hot | 1.611 (3.3V 10p) | 1.200 (3.3V 10p) | 49.6 (3.3V 100p) |
| fast_cold | 1.564 (3.3V 10p) | 1.200 (3.3V 10p) | -51.4 (3.3V 100p) |
| ss_bcs_hot | 1.600 (3.3V 10p) | 1.200 (1.8V 10p) | 21.3 (3.3V 100p) |
| ff_wcs_hot | 1.798 (3.3V 50p) | 1.200 (3.3V 10p) | 60.3 (3.3V 100p) |
| ss_bcs_cold | 1.616 (3.3V 10p) | 1.200 (3.3V 10p) | -55.5 (3.3V 100p) |
| ff_wcs_cold | 1.660 (3.3V 10p) | 1.200 (3.3V 10p) | -41.7 (3.3V 100p) |
| worst | 1.798 (ff_wcs_hot 3.3V 50p) | 1.200 (fast_hot 3.3V 10p) | -55.5 (ss_bcs_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 2.005 (3.3V 100p) | 1.200 (3.3V 100p) | -13.1 (3.3V 100p) |
| slow_cold | 1.938 (3.3V 100p) | 1.200 (3.3V 100p) | -53.8 (3.3V 100p) |
| slow_hot | 1.775 (3.3V 100p) | 1.075 (1.8V 100p) | 45.5 (3.3V 100p) |
| fast_hot | 1.441 (3.3V 100p) | 0.894 (1.8V 100p) | 65.6 (3.3V 100p) |
| fast_cold | 1.738 (3.3V 100p) | 1.200 (3.3V 100p) | -56.0 (3.3V 100p) |
| ss_bcs_hot | 1.482 (3.3V 100p) | 0.933 (1.8V 100p) | 38.8 (3.3V 100p) |
| ff_wcs_hot | 1.721 (3.3V 100p) | 1.032 (1.8V 100p) | 74.1 (3.3V 100p) |
| ss_bcs_cold | 1.731 (3.3V 100p) | 1.200 (3.3V 100p) | -67.6 (3.3V 100p) |
| ff_wcs_cold | 1.965 (3.3V 100p) | 1.200 (3.3V 100p) | -41.1 (3.3V 100p) |
| worst | 2.005 (typical 3.3V 100p) | 0.894 (fast_hot 1.8V 100p) | -67.6 (ss_bcs_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.715 (3.3V 0mA) | -0.164 (1.8V 10mA) | -78.4 (1.8V 0mA) |
| fast_hot | 1.568 (3.3V 0mA) | -0.301 (1.8V 10mA) | -235.0 (1.8V 0mA) |
| ss_bcs_hot | 1.549 (3.3V 0mA) | -0.147 (1.8V 10mA) | -46.3 (1.8V 0mA) |
| ff_wcs_hot | 1.777 (3.3V 0mA) | -0.320 (1.8V 10mA) | -287.7 (1.8V 0mA) |
| worst | 1.777 (ff_wcs_hot 3.3V 0mA) | -0.320 (ff_wcs_hot 1.8V 10mA) | -287.7 (ff_wcs_hot 1.8V 0mA) |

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
