# Shared fold nodes merged the two comparators

The first netlist followed the reference design: one fold node on each side (FN2, FP2), fed by a
current source, and the split cascodes M14/M15 and M17/M18 taking their share of it by width.

## What failed

At rest the current of the shared node redistributed between the two cascodes, because nothing
fixed it but the cascodes' own gate-source voltages. GP and GN moved together, and the pair
behaved as one comparator whose threshold was the balance of the totals. The open-loop window
was about 0.1 mV instead of several millivolts. After a step the output rested class AB with
20 to 30 uA for more than 40 us.

## Fix

Every comparator path has its own fold node and its own input half-device (FN2A/FN2B from
M12a/M12b and M6a/M6b, FP2A/FP2B into M20a/M20b from M8a/M8b). The window now follows from the
device ratios alone.
