<!-- written by PYTHONPATH=$PWD python studies/fast_paths/attempt.py no_dead_zone build/study/no_dead_zone --workers 3, which sizes the qfg variant on the design file of 893fdda, removes MFL from its netlist and runs run.py over it with --hold x1.qg; the failed points are listed under each table -->

## loop

| Corner | pm_deg | pm_n2_deg |
|---|---|---|
| typical | 88.9 (1.8V 0mA 100p) at 0.140 MHz | -30.1 (3.3V 0mA 10p) at 3.28 MHz |
| slow_cold | 89.1 (1.8V 0mA 100p) at 0.123 MHz | -28.3 (3.3V 0mA 10p) at 3.46 MHz |
| slow_hot | 89.0 (3.3V 0mA 100p) at 0.107 MHz | -35.4 (3.3V 0mA 10p) at 2.27 MHz |
| fast_hot | 87.8 (3.3V 0mA 100p) at 0.168 MHz | -28.0 (1.8V 0mA 10p) at 2.62 MHz |
| fast_cold | 88.7 (1.8V 0mA 100p) at 0.191 MHz | -25.2 (3.3V 0mA 10p) at 4.62 MHz |
| ss_bcs_hot | fail (1.8V 0mA 10p) | fail (1.8V 0mA 10p) |
| ff_wcs_hot | 88.4 (3.3V 0mA 100p) at 0.110 MHz | -32.0 (3.3V 0mA 10p) at 2.31 MHz |
| ss_bcs_cold | 88.4 (1.8V 10mA 100p) at 0.181 MHz | -25.6 (3.3V 0mA 10p) at 4.63 MHz |
| ff_wcs_cold | 89.0 (1.8V 0mA 100p) at 0.126 MHz | -27.8 (3.3V 0mA 10p) at 3.46 MHz |
| worst | fail (ss_bcs_hot 1.8V 0mA 10p) | fail (ss_bcs_hot 1.8V 0mA 10p) |

- fail at ss_bcs_hot 1.8V 0mA 10p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz
- fail at ss_bcs_hot 1.8V 0mA 100p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz
- fail at ss_bcs_hot 1.8V 0.1mA 10p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz
- fail at ss_bcs_hot 1.8V 0.1mA 100p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz
- fail at ss_bcs_hot 1.8V 10mA 10p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz
- fail at ss_bcs_hot 1.8V 10mA 100p: LoopError: the loop gain has no unity crossing between 1e-05 and 1e+10 Hz

## loadstep

| Corner | undershoot_mv | overshoot_mv | settle_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|
| typical | 50.5 (1.8V 100p) | 47.7 (1.8V 10p) | 0.0 (1.8V 10p) | 0.1 (1.8V 100p) | 0.1 (1.8V 10p) |
| slow_cold | 46.0 (1.8V 100p) | 44.1 (1.8V 10p) | 0.0 (1.8V 10p) | 0.1 (1.8V 100p) | 0.1 (1.8V 10p) |
| slow_hot | 111.0 (1.8V 100p) | 79.1 (1.8V 10p) | 0.3 (1.8V 100p) | 0.2 (3.3V 100p) | 1.2 (1.8V 100p) |
| fast_hot | 93.7 (1.8V 100p) | 60.4 (1.8V 10p) | 0.1 (1.8V 100p) | 0.4 (1.8V 100p) | 5.2 (1.8V 100p) |
| fast_cold | 39.5 (1.8V 100p) | 33.2 (1.8V 10p) | 0.0 (1.8V 10p) | 0.0 (1.8V 100p) | 0.0 (1.8V 10p) |
| ss_bcs_hot | 301.4 (1.8V 100p) | 102.6 (1.8V 10p) | 0.9 (1.8V 50p) | 1.0 (1.8V 100p) | 4.0 (3.3V 100p) |
| ff_wcs_hot | 73.6 (1.8V 100p) | 69.0 (1.8V 10p) | 0.0 (1.8V 100p) | 0.2 (1.8V 100p) | 0.2 (1.8V 10p) |
| ss_bcs_cold | 40.8 (1.8V 100p) | 33.8 (1.8V 10p) | 0.0 (3.3V 10p) | 0.0 (1.8V 100p) | 0.0 (1.8V 10p) |
| ff_wcs_cold | 44.4 (1.8V 100p) | 43.3 (1.8V 10p) | 0.0 (1.8V 10p) | 0.1 (1.8V 100p) | 0.1 (1.8V 10p) |
| worst | 301.4 (ss_bcs_hot 1.8V 100p) | 102.6 (ss_bcs_hot 1.8V 10p) | 0.9 (ss_bcs_hot 1.8V 50p) | 1.0 (ss_bcs_hot 1.8V 100p) | 5.2 (fast_hot 1.8V 100p) |

## linestep

| Corner | vout_peak | vout_min | deviation_rise_mv | deviation_fall_mv | settle_rise_mv | settle_fall_mv | ring_rise_mv | ring_fall_mv |
|---|---|---|---|---|---|---|---|---|
| typical | 1.545 (0.1mA 10p) | 0.191 (0.1mA 100p) | 344.7 (0.1mA 10p) | 1055.0 (0.1mA 100p) | 171.5 (0.1mA 100p) | 0.0 (10mA 10p) | 273.1 (0.1mA 50p) | 4.0 (10mA 10p) |
| slow_cold | 1.744 (0.1mA 10p) | -0.042 (0.1mA 100p) | 544.0 (0.1mA 10p) | 1310.8 (0.1mA 100p) | 214.2 (0.1mA 100p) | 0.2 (10mA 10p) | 518.0 (0.1mA 10p) | 13.1 (0.1mA 50p) |
| slow_hot | 1.462 (0.1mA 10p) | 0.179 (0.1mA 100p) | 261.5 (0.1mA 10p) | 1074.2 (0.1mA 100p) | 168.3 (0.1mA 100p) | 1.9 (10mA 100p) | 358.7 (0.1mA 10p) | 12.6 (10mA 100p) |
| fast_hot | 1.461 (0.1mA 10p) | 0.480 (0.1mA 50p) | 260.6 (0.1mA 10p) | 720.0 (0.1mA 50p) | 96.7 (0.1mA 50p) | 0.2 (10mA 10p) | 195.7 (0.1mA 50p) | 2.7 (10mA 10p) |
| fast_cold | 1.700 (0.1mA 10p) | 0.168 (0.1mA 100p) | 500.1 (0.1mA 10p) | 933.4 (0.1mA 10p) | 213.9 (0.1mA 100p) | 0.0 (10mA 10p) | 273.5 (0.1mA 50p) | 0.7 (10mA 100p) |
| ss_bcs_hot | 0.017 (0.1mA 10p) | -1.023 (10mA 10p) | 290.3 (0.1mA 10p) | 286.8 (0.1mA 50p) | 228.6 (0.1mA 10p) | 0.6 (10mA 10p) | 312.6 (0.1mA 10p) | 1.7 (0.1mA 100p) |
| ff_wcs_hot | 1.475 (0.1mA 10p) | 0.197 (0.1mA 100p) | 275.2 (0.1mA 10p) | 1003.1 (0.1mA 100p) | 72.8 (0.1mA 100p) | 152.8 (0.1mA 100p) | 212.8 (0.1mA 50p) | 185.2 (0.1mA 100p) |
| ss_bcs_cold | 1.768 (0.1mA 10p) | 0.280 (0.1mA 10p) | 567.6 (0.1mA 10p) | 986.1 (0.1mA 50p) | 286.5 (0.1mA 50p) | 0.0 (10mA 10p) | 322.9 (0.1mA 50p) | 0.8 (10mA 50p) |
| ff_wcs_cold | 1.778 (0.1mA 10p) | -0.032 (0.1mA 100p) | 578.4 (0.1mA 10p) | 1152.5 (0.1mA 100p) | 172.2 (0.1mA 100p) | 0.5 (0.1mA 100p) | 268.1 (0.1mA 50p) | 17.2 (0.1mA 100p) |
| worst | 1.778 (ff_wcs_cold 0.1mA 10p) | -1.023 (ss_bcs_hot 10mA 10p) | 578.4 (ff_wcs_cold 0.1mA 10p) | 1310.8 (slow_cold 0.1mA 100p) | 286.5 (ss_bcs_cold 0.1mA 50p) | 152.8 (ff_wcs_hot 0.1mA 100p) | 518.0 (slow_cold 0.1mA 10p) | 185.2 (ff_wcs_hot 0.1mA 100p) |

## startup

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 1.636 (3.3V 10p) | 1.363 (3.3V 10p) | -10.4 (3.3V 100p) |
| slow_cold | 1.737 (3.3V 10p) | 1.268 (3.3V 10p) | -53.0 (3.3V 100p) |
| slow_hot | 1.859 (3.3V 10p) | 0.887 (1.8V 100p) | 75.8 (3.3V 100p) |
| fast_hot | 1.636 (3.3V 10p) | 0.750 (1.8V 100p) | 109.0 (3.3V 100p) |
| fast_cold | 1.558 (3.3V 10p) | 1.277 (1.8V 10p) | -40.7 (3.3V 100p) |
| ss_bcs_hot | 1.699 (3.3V 10p) | 0.727 (1.8V 100p) | 79.9 (3.3V 100p) |
| ff_wcs_hot | 1.950 (3.3V 10p) | 0.943 (1.8V 100p) | 111.6 (3.3V 100p) |
| ss_bcs_cold | 1.602 (3.3V 10p) | 1.118 (3.3V 50p) | -54.1 (3.3V 100p) |
| ff_wcs_cold | 1.684 (3.3V 10p) | 1.301 (3.3V 10p) | -38.1 (3.3V 100p) |
| worst | 1.950 (ff_wcs_hot 3.3V 10p) | 0.727 (ss_bcs_hot 1.8V 100p) | -54.1 (ss_bcs_cold 3.3V 100p) |

## startup, held at the sweep's bias: x1.qg

| Corner | vout_peak | vout_end | pass_off_margin_mv |
|---|---|---|---|
| typical | 2.232 (3.3V 100p) | 0.998 (1.8V 100p) | 1.6 (3.3V 100p) |
| slow_cold | 2.071 (3.3V 100p) | 1.123 (3.3V 100p) | -46.9 (3.3V 100p) |
| slow_hot | 1.665 (3.3V 100p) | 0.394 (1.8V 100p) | 98.5 (3.3V 100p) |
| fast_hot | 1.235 (3.3V 100p) | 0.339 (1.8V 100p) | 114.9 (3.3V 100p) |
| fast_cold | 1.888 (3.3V 100p) | 1.152 (1.8V 100p) | -38.7 (3.3V 100p) |
| ss_bcs_hot | 1.189 (3.3V 100p) | 0.218 (1.8V 100p) | 95.9 (3.3V 100p) |
| ff_wcs_hot | 1.649 (3.3V 100p) | 0.571 (1.8V 100p) | 125.4 (3.3V 100p) |
| ss_bcs_cold | 1.919 (3.3V 100p) | 1.135 (3.3V 100p) | -50.8 (3.3V 100p) |
| ff_wcs_cold | 2.064 (3.3V 100p) | 1.242 (3.3V 100p) | -39.4 (3.3V 100p) |
| worst | 2.232 (typical 3.3V 100p) | 0.218 (ss_bcs_hot 1.8V 100p) | -50.8 (ss_bcs_cold 3.3V 100p) |

## startdip

| Corner | vout_peak | vout_end | pass_off_margin_mv at 0 mA |
|---|---|---|---|
| slow_hot | 1.811 (3.3V 0mA) | -0.434 (1.8V 10mA) | -42.6 (3.3V 0mA) |
| fast_hot | 1.506 (3.3V 0mA) | -0.524 (1.8V 10mA) | -236.9 (3.3V 0mA) |
| ss_bcs_hot | 1.548 (3.3V 0mA) | -0.564 (1.8V 10mA) | -135.7 (3.3V 0mA) |
| ff_wcs_hot | 1.824 (3.3V 0mA) | -0.407 (1.8V 10mA) | -147.0 (3.3V 0mA) |
| worst | 1.824 (ff_wcs_hot 3.3V 0mA) | -0.564 (ss_bcs_hot 1.8V 10mA) | -236.9 (fast_hot 3.3V 0mA) |

## dc

| Corner | iq_ua | vout |
|---|---|---|
| typical | 56.8 (3.3V) | 1.200 (1.8V) |
| slow_cold | fail (3.3V) | fail (3.3V) |
| slow_hot | 59.9 (3.3V) | 1.200 (1.8V) |
| fast_hot | 76.8 (3.3V) | 1.200 (3.3V) |
| fast_cold | 58.2 (3.3V) | 1.200 (1.8V) |
| ss_bcs_hot | 80.1 (3.3V) | 0.005 (1.8V) |
| ff_wcs_hot | 57.8 (3.3V) | 1.200 (3.3V) |
| ss_bcs_cold | fail (1.8V) | fail (1.8V) |
| ff_wcs_cold | 43.7 (3.3V) | 1.200 (3.3V) |
| worst | fail (slow_cold 3.3V) | fail (slow_cold 3.3V) |

- fail at slow_cold 3.3V: BenchError: /work/main/build/study/no_dead_zone/run/dc/slow_cold/3.3V_0mA/bench.sp: ngspice ended with code 1 (Error: The operating point could not be simulated successfully.)
- fail at ss_bcs_cold 1.8V: BenchError: /work/main/build/study/no_dead_zone/run/dc/ss_bcs_cold/1.8V_0mA/bench.sp: ngspice ended with code 1 (Error: The operating point could not be simulated successfully.)
- fail at ss_bcs_cold 3.3V: BenchError: /work/main/build/study/no_dead_zone/run/dc/ss_bcs_cold/3.3V_0mA/bench.sp: ngspice ended with code 1 (Error: The operating point could not be simulated successfully.)
