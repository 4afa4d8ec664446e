# Stability search over a widened candidate list

The stability sizing searches a short list of second-stage currents, M21 units and Cc
values (`designs/ldo.toml`, section `[stability.search]`). This study shows where that
list came from: it evaluates a wider list on the sizing's screening set and prints
every candidate's least phase margin at both probes, the load-step estimate of both
edges, the quiescent current and the MIM area.

    python studies/stability_search/scan.py [WORKERS]

It reads `build/base/ldo/sizing.json` for the first stage, so run `make sizing` first.
Nothing in it is random.

`scan_1200um.md` is the output of one run, before two later changes to the sizing:
the pass device was held at 1200 um for every candidate, and the second stage's
currents were whole multiples of IB rather than each mirror's copy at its own VDS.
Its figures therefore differ from `build/base/ldo/sizing.md` by a few degrees and a few
microamperes, and the table is kept for the trade it shows, not for its values.

What the run shows:

- The N2-PG margin needs Cc of 4.5 pF or more and M14 at no more than 1 IB; M14 at
  3 IB (the earlier list) reads below 10 degrees.
- The overshoot of the 10 to 0.1 mA edge grows with Cc, because the pull-up M12 must
  charge Cc with the pass gate. Only a strong pull-up (M13 at two or three times M11,
  so M12 at 4 to 5 IB) brings it near 150 mV with Cc at 6 pF.
- Of the 216 candidates, 49 meet every other constraint. The least overshoot among
  them is 151 mV (M10 at 1.5 IB, M13 at twice M11, M14 at 1 IB, 20 units of M21, Cc
  6 pF, 74.6 uA at fast_hot), which is the candidate the sizing now chooses; with the
  pass device re-chosen at 1300 um it reads 148.9 mV.
