<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py no_hold build/study/no_hold --workers 3, with attempts.toml and the design file of f1312cd: the qfg variant sized, its netlist edited as the attempt says, and run.py over it with --hold x1.qg -->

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
| typical | 63.8 (1.8V 100p) | 90.6 (1.8V 100p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) |
| slow_cold | 57.3 (1.8V 100p) | 77.5 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 85.6 (1.8V 100p) | 116.0 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_hot | 75.0 (1.8V 100p) | 131.3 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_cold | 50.4 (1.8V 100p) | 99.7 (1.8V 10p) | 0.0 (1.8V 100p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 76.5 (1.8V 100p) | 134.9 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 83.9 (1.8V 100p) | 114.9 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_cold | 51.8 (1.8V 100p) | 100.8 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_cold | 55.7 (1.8V 100p) | 75.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 85.6 (slow_hot 1.8V 100p) | 134.9 (ss_bcs_hot 1.8V 10p) | 0.0 (slow_hot 3.3V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.535 (0.1mA 50p) | 0.081 (0.1mA 100p) | 335.3 (0.1mA 50p) | 1118.8 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 28.2 (0.1mA 100p) | 0.1 (10mA 10p) |
| slow_cold | 1.617 (0.1mA 10p) | -0.033 (0.1mA 100p) | 416.6 (0.1mA 10p) | 1232.7 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.0 (10mA 10p) | 198.9 (0.1mA 100p) | 2.1 (10mA 10p) |
| slow_hot | 1.519 (0.1mA 50p) | 0.063 (0.1mA 100p) | 318.3 (0.1mA 50p) | 1137.3 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (10mA 10p) | 63.1 (0.1mA 100p) | 0.6 (0.1mA 10p) |
| fast_hot | 1.479 (0.1mA 100p) | 0.272 (0.1mA 100p) | 278.9 (0.1mA 100p) | 927.8 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (0.1mA 10p) | 0.4 (0.1mA 50p) | 0.0 (10mA 10p) |
| fast_cold | 1.600 (0.1mA 10p) | 0.139 (0.1mA 100p) | 400.3 (0.1mA 10p) | 1060.7 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 1.0 (0.1mA 50p) | 0.0 (10mA 10p) |
| ss_bcs_hot | 1.508 (0.1mA 50p) | 0.292 (0.1mA 100p) | 307.6 (0.1mA 50p) | 908.5 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (0.1mA 10p) | 0.7 (0.1mA 50p) | 0.0 (10mA 10p) |
| ff_wcs_hot | 1.478 (0.1mA 100p) | 0.054 (0.1mA 100p) | 277.5 (0.1mA 100p) | 1145.9 (0.1mA 100p) | 0.0 (0.1mA 50p) | 0.0 (10mA 10p) | 43.5 (0.1mA 50p) | 0.8 (0.1mA 10p) |
| ss_bcs_cold | 1.556 (0.1mA 50p) | 0.155 (0.1mA 100p) | 356.4 (0.1mA 50p) | 1044.9 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 3.2 (0.1mA 100p) | 0.0 (10mA 10p) |
| ff_wcs_cold | 1.657 (0.1mA 10p) | -0.041 (0.1mA 100p) | 456.4 (0.1mA 10p) | 1241.3 (0.1mA 100p) | 0.0 (0.1mA 100p) | 0.0 (10mA 10p) | 148.4 (0.1mA 100p) | 2.0 (10mA 10p) |
| worst | 1.657 (ff_wcs_cold 0.1mA 10p) | -0.041 (ff_wcs_cold 0.1mA 100p) | 456.4 (ff_wcs_cold 0.1mA 10p) | 1241.3 (ff_wcs_cold 0.1mA 100p) | 0.0 (slow_hot 0.1mA 50p) | 0.0 (slow_hot 10mA 10p) | 198.9 (slow_cold 0.1mA 100p) | 2.1 (slow_cold 10mA 10p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.489 (3.3V 10p) | 0.772 (1.8V 10p) | 14.5 (3.3V 100p) |
| slow_cold | 1.601 (3.3V 10p) | 0.903 (1.8V 100p) | -50.7 (3.3V 100p) |
| slow_hot | 1.305 (3.3V 10p) | 0.738 (1.8V 50p) | 100.8 (3.3V 100p) |
| fast_hot | 1.196 (3.3V 10p) | 0.709 (1.8V 100p) | 126.3 (3.3V 100p) |
| fast_cold | 1.498 (3.3V 10p) | 0.892 (1.8V 100p) | -38.2 (3.3V 100p) |
| ss_bcs_hot | 1.357 (3.3V 10p) | 0.752 (1.8V 100p) | 88.9 (3.3V 100p) |
| ff_wcs_hot | 1.109 (3.3V 10p) | 0.642 (1.8V 50p) | 128.0 (3.3V 100p) |
| ss_bcs_cold | 1.570 (3.3V 10p) | 0.891 (1.8V 10p) | -47.1 (3.3V 100p) |
| ff_wcs_cold | 1.544 (3.3V 10p) | 0.827 (1.8V 100p) | -30.3 (3.3V 100p) |
| worst | 1.601 (slow_cold 3.3V 10p) | 0.642 (ff_wcs_hot 1.8V 50p) | -50.7 (slow_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 0.657 (3.3V 100p) | 0.209 (1.8V 100p) | 34.2 (3.3V 100p) |
| slow_cold | 0.719 (3.3V 100p) | 0.176 (1.8V 100p) | -16.7 (3.3V 100p) |
| slow_hot | 0.502 (3.3V 100p) | 0.199 (1.8V 100p) | 127.2 (1.8V 100p) |
| fast_hot | 0.713 (3.3V 100p) | 0.209 (1.8V 100p) | 155.4 (3.3V 100p) |
| fast_cold | 0.912 (3.3V 100p) | 0.236 (1.8V 100p) | -0.9 (3.3V 100p) |
| ss_bcs_hot | 0.538 (3.3V 100p) | 0.196 (1.8V 100p) | 112.1 (3.3V 100p) |
| ff_wcs_hot | 0.659 (3.3V 100p) | 0.201 (1.8V 100p) | 171.2 (3.3V 100p) |
| ss_bcs_cold | 0.769 (3.3V 100p) | 0.218 (1.8V 100p) | -16.9 (1.8V 100p) |
| ff_wcs_cold | 0.831 (3.3V 100p) | 0.228 (1.8V 100p) | -5.2 (3.3V 100p) |
| worst | 0.912 (fast_cold 3.3V 100p) | 0.176 (slow_cold 1.8V 100p) | -16.9 (ss_bcs_cold 1.8V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.274 (3.3V 0mA) | -0.430 (1.8V 10mA) | 98.2 (3.3V 0mA) |
| fast_hot | 1.263 (3.3V 0mA) | -0.424 (1.8V 10mA) | 97.8 (3.3V 0mA) |
| ss_bcs_hot | 1.262 (3.3V 0mA) | -0.399 (1.8V 10mA) | 86.0 (3.3V 0mA) |
| ff_wcs_hot | 1.271 (3.3V 0mA) | -0.455 (1.8V 10mA) | 103.9 (3.3V 0mA) |
| worst | 1.274 (slow_hot 3.3V 0mA) | -0.455 (ff_wcs_hot 1.8V 10mA) | 86.0 (ss_bcs_hot 3.3V 0mA) |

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
