.. written by python -m amatchsizer proof designs/ldo.toml build/base/ldo/sizing.json build/tables build/base/benches build/base/netlist/ldo.spice build/base/proof

=============================  ===========  =====================  =====================  ===================  ====================  =============  ======
Point                          Probe        Model: margin          ngspice: margin        Model: gain margin   ngspice: gain margin  Open-loop RHP  Result
=============================  ===========  =====================  =====================  ===================  ====================  =============  ======
typical 2.5 V 0 mA 10 pF       VOUT-VSENSE  68.3 deg at 0.446 MHz  68.2 deg at 0.444 MHz  24.9 dB at 4.49 MHz  24.2 dB at 4.27 MHz   0              agrees
typical 2.5 V 0 mA 10 pF       N2-PG        61.9 deg at 9.8 MHz    60.5 deg at 9.35 MHz   none                 none                  0              agrees
typical 2.5 V 0 mA 100 pF      VOUT-VSENSE  64.5 deg at 0.477 MHz  64.4 deg at 0.475 MHz  13.3 dB at 1.78 MHz  13.0 dB at 1.76 MHz   0              agrees
typical 2.5 V 0 mA 100 pF      N2-PG        50.7 deg at 2.1 MHz    49.7 deg at 2.09 MHz   none                 none                  0              agrees
typical 2.5 V 0.1 mA 10 pF     VOUT-VSENSE  68.1 deg at 0.446 MHz  68.0 deg at 0.444 MHz  28.9 dB at 5.09 MHz  27.9 dB at 4.76 MHz   0              agrees
typical 2.5 V 0.1 mA 10 pF     N2-PG        83.0 deg at 24.2 MHz   84.3 deg at 23.4 MHz   none                 none                  0              agrees
typical 2.5 V 0.1 mA 100 pF    VOUT-VSENSE  67.3 deg at 0.454 MHz  67.1 deg at 0.452 MHz  20.7 dB at 3.07 MHz  20.3 dB at 2.98 MHz   0              agrees
typical 2.5 V 0.1 mA 100 pF    N2-PG        49.7 deg at 5.15 MHz   48.6 deg at 5.04 MHz   none                 none                  0              agrees
typical 2.5 V 10 mA 10 pF      VOUT-VSENSE  68.0 deg at 0.446 MHz  67.9 deg at 0.444 MHz  30.7 dB at 5.23 MHz  29.5 dB at 4.88 MHz   0              agrees
typical 2.5 V 10 mA 10 pF      N2-PG        90.9 deg at 420 MHz    90.8 deg at 403 MHz    none                 none                  0              agrees
typical 2.5 V 10 mA 100 pF     VOUT-VSENSE  68.0 deg at 0.447 MHz  67.9 deg at 0.445 MHz  29.6 dB at 4.98 MHz  28.6 dB at 4.67 MHz   0              agrees
typical 2.5 V 10 mA 100 pF     N2-PG        91.3 deg at 45.6 MHz   91.5 deg at 45.2 MHz   none                 none                  0              agrees
slow_cold 1.8 V 0 mA 10 pF     VOUT-VSENSE  69.4 deg at 0.395 MHz  69.4 deg at 0.389 MHz  25.2 dB at 4.24 MHz  24.5 dB at 4.02 MHz   0              agrees
slow_cold 1.8 V 0 mA 10 pF     N2-PG        63.3 deg at 9.64 MHz   62.0 deg at 9.01 MHz   none                 none                  0              agrees
slow_cold 1.8 V 0 mA 100 pF    VOUT-VSENSE  66.3 deg at 0.417 MHz  66.2 deg at 0.412 MHz  14.3 dB at 1.77 MHz  14.0 dB at 1.72 MHz   0              agrees
slow_cold 1.8 V 0 mA 100 pF    N2-PG        51.1 deg at 2.1 MHz    50.7 deg at 2.03 MHz   none                 none                  0              agrees
slow_cold 1.8 V 0.1 mA 10 pF   VOUT-VSENSE  69.2 deg at 0.395 MHz  69.1 deg at 0.389 MHz  29.1 dB at 4.71 MHz  28.2 dB at 4.39 MHz   0              agrees
slow_cold 1.8 V 0.1 mA 10 pF   N2-PG        87.0 deg at 28.3 MHz   87.9 deg at 27.2 MHz   none                 none                  0              agrees
slow_cold 1.8 V 0.1 mA 100 pF  VOUT-VSENSE  68.5 deg at 0.4 MHz    68.4 deg at 0.394 MHz  22.0 dB at 3.09 MHz  21.5 dB at 2.96 MHz   0              agrees
slow_cold 1.8 V 0.1 mA 100 pF  N2-PG        50.2 deg at 5.4 MHz    49.3 deg at 5.22 MHz   none                 none                  0              agrees
slow_cold 1.8 V 10 mA 10 pF    VOUT-VSENSE  68.8 deg at 0.394 MHz  68.8 deg at 0.388 MHz  30.4 dB at 4.69 MHz  29.3 dB at 4.35 MHz   0              agrees
slow_cold 1.8 V 10 mA 10 pF    N2-PG        92.3 deg at 443 MHz    92.1 deg at 423 MHz    none                 none                  0              agrees
slow_cold 1.8 V 10 mA 100 pF   VOUT-VSENSE  68.8 deg at 0.394 MHz  68.7 deg at 0.389 MHz  29.5 dB at 4.51 MHz  28.5 dB at 4.19 MHz   0              agrees
slow_cold 1.8 V 10 mA 100 pF   N2-PG        93.4 deg at 48.9 MHz   93.6 deg at 48.3 MHz   none                 none                  0              agrees
fast_hot 3.3 V 0 mA 10 pF      VOUT-VSENSE  66.9 deg at 0.519 MHz  66.7 deg at 0.52 MHz   24.4 dB at 4.82 MHz  23.6 dB at 4.57 MHz   0              agrees
fast_hot 3.3 V 0 mA 10 pF      N2-PG        59.1 deg at 10.1 MHz   57.5 deg at 9.67 MHz   none                 none                  0              agrees
fast_hot 3.3 V 0 mA 100 pF     VOUT-VSENSE  62.0 deg at 0.561 MHz  61.8 deg at 0.563 MHz  12.1 dB at 1.83 MHz  11.8 dB at 1.82 MHz   0              agrees
fast_hot 3.3 V 0 mA 100 pF     N2-PG        49.6 deg at 2.14 MHz   48.4 deg at 2.16 MHz   none                 none                  0              agrees
fast_hot 3.3 V 0.1 mA 10 pF    VOUT-VSENSE  66.8 deg at 0.518 MHz  66.6 deg at 0.52 MHz   28.2 dB at 5.54 MHz  27.2 dB at 5.2 MHz    0              agrees
fast_hot 3.3 V 0.1 mA 10 pF    N2-PG        76.4 deg at 20.3 MHz   77.2 deg at 19.4 MHz   none                 none                  0              agrees
fast_hot 3.3 V 0.1 mA 100 pF   VOUT-VSENSE  65.5 deg at 0.531 MHz  65.3 deg at 0.532 MHz  18.9 dB at 3.02 MHz  18.5 dB at 2.95 MHz   0              agrees
fast_hot 3.3 V 0.1 mA 100 pF   N2-PG        49.1 deg at 4.84 MHz   47.9 deg at 4.77 MHz   none                 none                  0              agrees
fast_hot 3.3 V 10 mA 10 pF     VOUT-VSENSE  66.7 deg at 0.518 MHz  66.6 deg at 0.52 MHz   30.6 dB at 5.84 MHz  29.5 dB at 5.47 MHz   0              agrees
fast_hot 3.3 V 10 mA 10 pF     N2-PG        91.2 deg at 366 MHz    91.2 deg at 354 MHz    none                 none                  0              agrees
fast_hot 3.3 V 10 mA 100 pF    VOUT-VSENSE  66.6 deg at 0.519 MHz  66.5 deg at 0.52 MHz   29.4 dB at 5.48 MHz  28.3 dB at 5.17 MHz   0              agrees
fast_hot 3.3 V 10 mA 100 pF    N2-PG        89.8 deg at 38.5 MHz   90.3 deg at 38.2 MHz   none                 none                  0              agrees
=============================  ===========  =====================  =====================  ===================  ====================  =============  ======

With either probe's loop opened the model has no right-half-plane pole at any of these points, so every margin above is a stability test.

======================================  ==========================  ============  ============  ===================  =====  ======
Figure                                  At                          Model         ngspice       Ratio or difference  Limit  Result
======================================  ==========================  ============  ============  ===================  =====  ======
DC loop gain beta gm1 gm2 gmp R1 R2 RL  typical, 0 mA, 100 pF       8.923e+07     8.936e+07     1.002                1.4    agrees
dominant pole 1/(gm2 gmp R1 R2 RL Cm)   typical, 0 mA, 100 pF       0.005551 Hz   0.005478 Hz   1.013                1.4    agrees
crossover beta GBW = beta gm1/Cm        typical, 0 mA, 100 pF       4.953e+05 Hz  4.747e+05 Hz  1.043                1.4    agrees
load-step undershoot estimate           slow_hot, 1.8 V, 10 pF      56.9 mV       68.26 mV      1.200                1.4    agrees
load-step overshoot estimate            slow_hot, 1.8 V, 10 pF      148.9 mV      164 mV        1.101                1.4    agrees
load-step undershoot estimate           slow_hot, 1.8 V, 50 pF      62.32 mV      77.77 mV      1.248                1.4    agrees
load-step overshoot estimate            slow_hot, 1.8 V, 50 pF      134.4 mV      149.3 mV      1.111                1.4    agrees
load-step undershoot estimate           slow_hot, 1.8 V, 100 pF     67.27 mV      82.37 mV      1.224                1.4    agrees
load-step overshoot estimate            slow_hot, 1.8 V, 100 pF     124 mV        138.5 mV      1.117                1.4    agrees
load-step undershoot estimate           fast_hot, 3.3 V, 10 pF      46.31 mV      59.33 mV      1.281                1.4    agrees
load-step overshoot estimate            fast_hot, 3.3 V, 10 pF      91.93 mV      102.8 mV      1.119                1.4    agrees
load-step undershoot estimate           fast_hot, 3.3 V, 50 pF      52.5 mV       67.39 mV      1.284                1.4    agrees
load-step overshoot estimate            fast_hot, 3.3 V, 50 pF      80.99 mV      91.53 mV      1.130                1.4    agrees
load-step undershoot estimate           fast_hot, 3.3 V, 100 pF     56.65 mV      69.45 mV      1.226                1.4    agrees
load-step overshoot estimate            fast_hot, 3.3 V, 100 pF     73.86 mV      83.35 mV      1.128                1.4    agrees
PSRR at 100 kHz                         typical 2.5 V 0.1 mA 50 pF  13.81 dB      13.77 dB      +0.04 dB             3 dB   agrees
======================================  ==========================  ============  ============  ===================  =====  ======

Every pair agrees.
