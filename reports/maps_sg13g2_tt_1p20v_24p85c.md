# Draw maps at sg13g2_tt_1p20v_24p85c

On ihp-sg13g2 every transistor instance draws four mismatch values (w, l, delvto and factuo), so a cell transistor's Vth0, DIBL and fitted r_c are read from a draw map of its size. A map is a least-squares fit in the standardised draws z = (draw - nominal)/(kit sigma). It holds a cubic in each draw, the six pairwise products, z_w^2 times each other draw and a constant, and along w a cubic hinge at each knot (-4, -2, +0, +2, +4 sigmas). Where the kit's model takes another branch along w, the map is split there, and each split adds the first three powers of its hinge and the hinge times each other draw. A hinge is the distance of z_w past its knot away from the centre. You can evaluate a map from build/maps with numpy alone, and a draw beyond 6 kit sigmas fails with the instance, draw and value in its message.

Each size's design holds 165 copies of the nominal device in 6 decks: the w axis at 49 values and every other draw's axis at 13 values from -6 to +6 sigmas, the corners of the 4-cube at plus and minus 2 and plus and minus 4 sigmas, each other draw at plus and minus 2 sigmas beside w at -6, -5, -3, -1, +1, +3, +5, +6 sigmas, and the centre. The draws are set with alter after the operating point and read back, and the copies are swept and extracted as the device stage does. A nominal instance of each size with the four draws of a mismatch sample (seed 520001) altered in gave that sample's currents at VG = VDD to a relative 7.3e-12 (lin3).

Splits are searched for one at a time on the design's w axis, each at the axis point or midpoint that leaves the least residual of the w terms, with each parameter scaled by its range along the axis, and each is placed to 0.01 sigmas by a cubic with a hinge over the axis near it. A split is kept only while dropping it raises that residual at least 10-fold, so a smooth axis gets none.

| Size | Splits of w (sigma) | Drawn W at the splits (um) | Residual rise without each split | Splits tried and dropped | Terms |
|---|---|---|---|---|---:|
| nfet 0.15/0.13 | -3.860 | 0.1346 | 5429-fold | +1.630 (1.2-fold), +3.150 (1.6-fold) | 33 |
| nfet 0.3/0.13 | -1.410, +3.820 | 0.2944, 0.3153 | 47-fold, 13-fold | -3.530 (1.6-fold) | 39 |
| pfet 0.15/0.13 | -2.390, -5.290 | 0.1404, 0.1288 | 11220-fold, 67-fold | -0.900 (2.8-fold) | 39 |
| pfet 0.3/0.13 | -3.000 | 0.2880 | 54-fold | -4.750 (1.8-fold), +1.990 (2.1-fold) | 33 |

Made by `axmis maps` at commit 9eb379b from axmis_sg13g2.toml, with section mos_tt of the ihp-sg13g2 models at 1.2 V and 24.85 C.

## Map test

Each map is held against 20 direct kit draws of its size, copies that draw their own mismatch in one deck with section mos_tt_mismatch and a seed of their own (from 500001). Every copy's four draws are read back, and its parameters are extracted from its own sweeps and evaluated from the map. The error is the map's value less the direct one, and a size whose worst error exceeds 5% of its parameter's Monte Carlo sigma there is left out of the written maps and listed in signoff/pending.

The Monte Carlo sigma is the SD of the mismatch stage's 200 samples at the size, from seed 300001, made by `axmis mismatch` at commit 9eb379b.

| Size | Parameter | Worst error | MC sigma | Share of sigma | Largest residual on the design | Result |
|---|---|---:|---:|---:|---:|---|
| nfet 0.15/0.13 | Vth0 (mV) | -0.0658 | 29.1598 | 0.2% | 0.9227 | within |
| nfet 0.15/0.13 | DIBL (mV/V) | -0.0282 | 2.6440 | 1.1% | 0.2737 | within |
| nfet 0.15/0.13 | r_c (1e-3) | -0.1501 | 17.3968 | 0.9% | 2.1327 | within |
| nfet 0.3/0.13 | Vth0 (mV) | +0.0512 | 19.6595 | 0.3% | 0.1953 | within |
| nfet 0.3/0.13 | DIBL (mV/V) | +0.0084 | 1.2535 | 0.7% | 0.0249 | within |
| nfet 0.3/0.13 | r_c (1e-3) | -0.0650 | 11.4860 | 0.6% | 0.2591 | within |
| pfet 0.15/0.13 | Vth0 (mV) | -0.0682 | 17.9296 | 0.4% | 1.4431 | within |
| pfet 0.15/0.13 | DIBL (mV/V) | -0.0283 | 3.9892 | 0.7% | 0.6845 | within |
| pfet 0.15/0.13 | r_c (1e-3) | +0.1906 | 13.8160 | 1.4% | 2.3739 | within |
| pfet 0.3/0.13 | Vth0 (mV) | +0.0160 | 11.9859 | 0.1% | 0.0251 | within |
| pfet 0.3/0.13 | DIBL (mV/V) | +0.0070 | 1.6594 | 0.4% | 0.0102 | within |
| pfet 0.3/0.13 | r_c (1e-3) | -0.0316 | 8.0024 | 0.4% | 0.1281 | within |

The draws of the map test reach 3.34 kit sigmas at most.

## Misses

No map exceeds 5% of its Monte Carlo sigma at the direct draws.

## Deck times

The decks ran on 8 workers at once, one ngspice thread each. The map decks column adds up a size's design decks, and the map test deck holds the direct draws of one size.

| Size | Map decks (s) | Map test deck (s) |
|---|---:|---:|
| nfet 0.15/0.13 | 14.33 | 1.07 |
| nfet 0.3/0.13 | 15.13 | 1.24 |
| pfet 0.15/0.13 | 10.86 | 1.25 |
| pfet 0.3/0.13 | 9.01 | 0.90 |

The alter check took 0.16 s, and this run of the stage 1.9 s including extraction and fits. A deck that a run reuses from build/maps keeps the time of the run that made it.
