<!-- written by PYTHONPATH=$PWD python studies/fast_paths/run.py build/netlist/ldo.spice build/benches build/study/base --workers 3 on build/netlist/ldo.spice, the chapter 4 netlist of main at b964d02 (equal to its cells/ldo.spice) -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | 64.3 (3.3V 0mA 100p) at 0.480 MHz | 48.6 (1.8V 0.1mA 100p) at 4.99 MHz |
| slow_cold | 66.0 (3.3V 0mA 100p) at 0.422 MHz | 49.2 (3.3V 0.1mA 100p) at 5.35 MHz |
| slow_hot | 65.9 (3.3V 0mA 100p) at 0.360 MHz | 50.0 (3.3V 0.1mA 100p) at 4.07 MHz |
| fast_hot | 61.8 (3.3V 0mA 100p) at 0.563 MHz | 47.8 (1.8V 0.1mA 100p) at 4.67 MHz |
| fast_cold | 62.3 (3.3V 0mA 100p) at 0.655 MHz | 46.3 (1.8V 0.1mA 100p) at 6.08 MHz |
| ss_bcs_hot | 62.1 (3.3V 0mA 100p) at 0.563 MHz | 47.7 (1.8V 0.1mA 100p) at 4.69 MHz |
| ff_wcs_hot | 65.6 (3.3V 0mA 100p) at 0.361 MHz | 50.2 (3.3V 0.1mA 100p) at 4.08 MHz |
| ss_bcs_cold | 62.6 (3.3V 0mA 100p) at 0.654 MHz | 46.2 (1.8V 0.1mA 100p) at 6.00 MHz |
| ff_wcs_cold | 65.9 (3.3V 0mA 100p) at 0.423 MHz | 49.4 (3.3V 0.1mA 100p) at 5.39 MHz |
| worst | 61.8 (fast_hot 3.3V 0mA 100p) at 0.563 MHz | 46.2 (ss_bcs_cold 1.8V 0.1mA 100p) at 6.00 MHz |

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 61.5 (1.8V 100p) | 111.3 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_cold | 55.0 (1.8V 100p) | 120.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| slow_hot | 82.4 (1.8V 100p) | 164.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_hot | 71.2 (1.8V 100p) | 105.7 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| fast_cold | 47.9 (1.8V 100p) | 75.8 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 72.7 (1.8V 100p) | 105.8 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_hot | 80.6 (1.8V 100p) | 162.1 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ss_bcs_cold | 49.0 (1.8V 100p) | 76.3 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| ff_wcs_cold | 53.4 (1.8V 100p) | 119.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 10p) |
| worst | 82.4 (slow_hot 1.8V 100p) | 164.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) | 0.0 (slow_hot 1.8V 10p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 2.137 (0.1mA 100p) | 0.138 (0.1mA 100p) | 937.2 (0.1mA 100p) | 1062.1 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) |
| slow_cold | 2.293 (0.1mA 100p) | -0.012 (0.1mA 100p) | 1093.1 (0.1mA 100p) | 1211.7 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.1 (0.1mA 10p) | 0.1 (10mA 10p) |
| slow_hot | 2.188 (0.1mA 100p) | 0.097 (0.1mA 100p) | 987.6 (0.1mA 100p) | 1103.6 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.1 (10mA 10p) |
| fast_hot | 1.918 (0.1mA 100p) | 0.373 (0.1mA 100p) | 717.5 (0.1mA 100p) | 827.1 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 100p) |
| fast_cold | 2.046 (0.1mA 100p) | 0.216 (0.1mA 100p) | 845.8 (0.1mA 100p) | 984.1 (0.1mA 100p) | 0.0 (10mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) |
| ss_bcs_hot | 1.893 (0.1mA 100p) | 0.397 (0.1mA 100p) | 693.2 (0.1mA 100p) | 803.5 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) |
| ff_wcs_hot | 2.205 (0.1mA 100p) | 0.083 (0.1mA 100p) | 1005.0 (0.1mA 100p) | 1116.9 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.1 (10mA 10p) |
| ss_bcs_cold | 2.023 (0.1mA 100p) | 0.237 (0.1mA 100p) | 822.6 (0.1mA 100p) | 963.3 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (10mA 10p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) |
| ff_wcs_cold | 2.308 (0.1mA 100p) | -0.026 (0.1mA 100p) | 1108.4 (0.1mA 100p) | 1225.8 (0.1mA 100p) | 0.0 (0.1mA 10p) | 0.0 (0.1mA 10p) | 0.1 (0.1mA 10p) | 0.1 (10mA 10p) |
| worst | 2.308 (ff_wcs_cold 0.1mA 100p) | -0.026 (ff_wcs_cold 0.1mA 100p) | 1108.4 (ff_wcs_cold 0.1mA 100p) | 1225.8 (ff_wcs_cold 0.1mA 100p) | 0.0 (fast_cold 10mA 10p) | 0.0 (typical 0.1mA 10p) | 0.1 (ff_wcs_cold 0.1mA 10p) | 0.1 (ff_wcs_cold 10mA 10p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.384 (3.3V 100p) | 1.200 (3.3V 10p) | 64.9 (3.3V 100p) |
| slow_cold | 1.419 (3.3V 100p) | 1.200 (3.3V 10p) | 33.8 (3.3V 100p) |
| slow_hot | 1.427 (3.3V 100p) | 1.200 (3.3V 10p) | 119.0 (3.3V 100p) |
| fast_hot | 1.365 (3.3V 100p) | 1.200 (3.3V 10p) | 107.5 (3.3V 100p) |
| fast_cold | 1.355 (3.3V 100p) | 1.200 (3.3V 10p) | 29.2 (3.3V 100p) |
| ss_bcs_hot | 1.377 (3.3V 100p) | 1.200 (1.8V 10p) | 113.2 (3.3V 100p) |
| ff_wcs_hot | 1.408 (3.3V 100p) | 1.200 (3.3V 10p) | 120.0 (3.3V 100p) |
| ss_bcs_cold | 1.369 (3.3V 100p) | 1.200 (3.3V 10p) | 28.7 (3.3V 100p) |
| ff_wcs_cold | 1.395 (3.3V 100p) | 1.200 (3.3V 10p) | 34.1 (3.3V 100p) |
| worst | 1.427 (slow_hot 3.3V 100p) | 1.200 (fast_hot 3.3V 10p) | 28.7 (ss_bcs_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.481 (1.8V 0mA) | 1.200 (3.3V 0mA) | 63.7 (1.8V 0mA) |
| fast_hot | 1.573 (3.3V 0mA) | 1.200 (3.3V 0mA) | -186.1 (1.8V 0mA) |
| ss_bcs_hot | 1.499 (1.8V 0mA) | 1.200 (1.8V 0mA) | 82.0 (3.3V 0mA) |
| ff_wcs_hot | 1.519 (1.8V 0mA) | 1.200 (3.3V 0mA) | -233.5 (1.8V 0mA) |
| worst | 1.573 (fast_hot 3.3V 0mA) | 1.200 (fast_hot 3.3V 0mA) | -233.5 (ff_wcs_hot 1.8V 0mA) |

## dc

| Corner | iq_ua | vout |
|---|---|---|
| typical | 56.7 (3.3V) | 1.200 (3.3V) |
| slow_cold | 44.1 (3.3V) | 1.200 (3.3V) |
| slow_hot | 60.0 (3.3V) | 1.200 (3.3V) |
| fast_hot | 78.4 (3.3V) | 1.200 (3.3V) |
| fast_cold | 57.6 (3.3V) | 1.200 (3.3V) |
| ss_bcs_hot | 80.1 (3.3V) | 1.200 (1.8V) |
| ff_wcs_hot | 59.0 (3.3V) | 1.200 (3.3V) |
| ss_bcs_cold | 58.5 (3.3V) | 1.200 (1.8V) |
| ff_wcs_cold | 43.7 (3.3V) | 1.200 (3.3V) |
| worst | 80.1 (ss_bcs_hot 3.3V) | 1.200 (fast_hot 3.3V) |
