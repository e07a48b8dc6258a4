# Inverter trip point at 0.5 V

Made by `runs/inverter_trip.sh` on 2026-12-19, which runs `runs/inverter_trip.sp` in ngspice 45 with the kit's combined models, 25 C, KLU and gmin 1e-18. The n device is nfet_01v8_lvt at W 0.42 um and the p device pfet_01v8 at the width given. The trip point is where the output equals the input in a DC sweep of the input in 1 mV steps.

| Corner | p width (um) | Trip point (V) |
|---|---|---|
| tt | 0.42 | 0.287 |
| tt | 0.84 | 0.299 |
| ss | 0.42 | 0.295 |
| ss | 0.84 | 0.315 |

At equal widths the p device is already the stronger side at 0.5 V, so doubling it moves the trip point away from mid-rail. Every Erbank device is therefore drawn at 0.42 um.
