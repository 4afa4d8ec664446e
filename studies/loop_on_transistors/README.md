# Both loop probes on the schematic against the model

The sizing judges stability on its small-signal model (`amatchsizer/loop.py`). This
study asks whether the model reads what the transistors read, before the loop bench
and the proof exist. It runs Middlebrook's double injection at both probes on the
committed netlist `cells/base/ldo.spice`, four AC runs a point, with the injections where
the model puts them (VOUT to VSENSE, and N2 to PG), and prints each probe's least
phase margin and crossover beside the model's.

    python studies/loop_on_transistors/probe_schematic.py FOLDER

It needs `make sizing` first (for the chosen design) and writes its decks and data
into FOLDER. VIN is 3.3 V at every point, because the operating point at 1.8 V needs
the DC sweep of the dc bench. `output.txt` is the output of one run.

| Point | VOUT-VSENSE, ngspice | model | N2-PG, ngspice | model |
|---|---|---|---|---|
| tt 27 C, 0 mA, 100 pF | 64.3 deg, 480 kHz | 65.9 deg, 479 kHz | 49.9 deg, 2.12 MHz | 50.3 deg, 2.14 MHz |
| tt 27 C, 0.1 mA, 100 pF | 67.1 deg, 457 kHz | 68.6 deg, 456 kHz | 48.6 deg, 5.08 MHz | 49.1 deg, 5.19 MHz |
| tt 27 C, 10 mA, 100 pF | 67.8 deg, 450 kHz | 69.2 deg, 449 kHz | 91.3 deg, 45.6 MHz | 91.1 deg, 46.1 MHz |
| tt 27 C, 0 mA, 10 pF | 68.1 deg, 449 kHz | 69.6 deg, 448 kHz | 60.3 deg, 9.46 MHz | 61.2 deg, 9.96 MHz |
| tt 27 C, 0.1 mA, 10 pF | 67.9 deg, 449 kHz | 69.4 deg, 448 kHz | 84.0 deg, 23.4 MHz | 82.8 deg, 24.4 MHz |
| tt 27 C, 10 mA, 10 pF | 67.9 deg, 449 kHz | 69.3 deg, 448 kHz | 90.6 deg, 408 MHz | 90.8 deg, 426 MHz |
| ff -40 C, 0.1 mA, 100 pF | 65.2 deg, 623 kHz | 67.1 deg, 624 kHz | 46.3 deg, 6.22 MHz | 46.6 deg, 6.39 MHz |
| ss 120 C, 0.1 mA, 100 pF | 68.3 deg, 345 kHz | 69.6 deg, 344 kHz | 50.0 deg, 4.09 MHz | 50.8 deg, 4.16 MHz |

The model reads 1.3 to 1.9 degrees high at VOUT-VSENSE and -1.2 to 0.9 degrees
apart at N2-PG, with crossovers within 6 % at both. Neither probe has a -180 degree
crossing at these points, so no gain margin is compared. This is not the proof: it
covers eight points at one supply, and no fault is planted.

The model figures above come from the model before it carried the divider's rppd
body capacitance (the output names f208b91). With it, the model reads about 1.5
degrees lower at VOUT-VSENSE, and `make proof` now holds both probes against the
loop bench at 18 points over three corners and both supplies (Capacitor-less LDO for
the LNA supply, section Proof of the model).
