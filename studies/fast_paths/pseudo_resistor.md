<!-- written by PYTHONPATH=$PWD python studies/fast_paths/pseudo_resistor.py build/study/pseudo_resistor, on the qfg build of the design file of f1312cd -->
| Corner | gds (nS) | qg - vqn (uV) | corner (Hz) |
|---|---|---|---|
| slow_cold | 0.76 | -5.3 | 95 |
| typical | 1.79 | -2.5 | 224 |
| slow_hot | 2.61 | -8.2 | 328 |
| fast_hot | 3.41 | -6.2 | 427 |
| ss_bcs_hot | 3.34 | -6.5 | 419 |
