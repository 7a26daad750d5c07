# Draw maps at sg13g2_tt_1p20v_24p85c

On ihp-sg13g2 every transistor instance draws four mismatch values (w, l, delvto and factuo), so a cell transistor's Vth0, DIBL and fitted r_c are read from a draw map of its size. A map is a least-squares fit in the standardised draws z = (draw - nominal)/(kit sigma). It holds a cubic in each draw, the six pairwise products, z_w^2 times each other draw and a constant, and along w a cubic hinge at each knot (-4, -2, +0, +2, +4 sigmas). Where the kit's model takes another branch along w, the map is split there, and each split adds the first three powers of its hinge and the hinge times each other draw. A hinge is the distance of z_w past its knot away from the centre. You can evaluate a map from build/maps with numpy alone, and a draw beyond 6 kit sigmas fails with the instance, draw and value in its message.

Each size's design holds 165 copies of the nominal device in 6 decks: the w axis at 49 values and every other draw's axis at 13 values from -6 to +6 sigmas, the corners of the 4-cube at plus and minus 2 and plus and minus 4 sigmas, each other draw at plus and minus 2 sigmas beside w at -6, -5, -3, -1, +1, +3, +5, +6 sigmas, and the centre. The draws are set with alter after the operating point and read back, and the copies are swept and extracted as the device stage does. A nominal instance of each size with the four draws of a mismatch sample (seed 520001) altered in gave that sample's currents at VG = VDD to a relative 7.3e-12 (lin3).

Splits are searched for one at a time on the design's w axis, each at the axis point or midpoint that leaves the least residual of the w terms, with each parameter scaled by its range along the axis, and each is placed to 0.01 sigmas by a cubic with a hinge over the axis near it. A split is kept only while dropping it raises that residual at least 10-fold, so a smooth axis gets none.

| Size | Splits of w (sigma) | Drawn W at the splits (um) | Residual rise without each split | Splits tried and dropped | Terms |
|---|---|---|---|---|---:|
| nfet 0.15/0.13 | -3.860 | 0.1346 | 1308-fold | +3.710 (1.4-fold), +2.630 (2.2-fold) | 33 |
| nfet 0.3/0.13 | none | none | none | -4.030 (2.7-fold), +1.970 (1.9-fold), -1.870 (1.8-fold) | 27 |
| pfet 0.15/0.13 | -2.390, -5.290 | 0.1404, 0.1288 | 9414-fold, 91-fold | -1.130 (3.0-fold) | 39 |
| pfet 0.3/0.13 | -3.000 | 0.2880 | 174-fold | +3.290 (3.1-fold), -2.500 (2.9-fold) | 33 |

Made by `axmis maps` at commit 9ffc06e from axmis_sg13g2.toml, with section mos_tt of the ihp-sg13g2 models at 1.2 V and 24.85 C.

## Map test

Each map is held against 20 direct kit draws of its size, copies that draw their own mismatch in one deck with section mos_tt_mismatch and a seed of their own (from 500001). Every copy's four draws are read back, and its parameters are extracted from its own sweeps and evaluated from the map. The error is the map's value less the direct one, and a size whose worst error exceeds 5% of its parameter's Monte Carlo sigma there is left out of the written maps and listed in signoff/pending.

The Monte Carlo sigma is the SD of the mismatch stage's 200 samples at the size, from seed 300001, made by `axmis mismatch` at commit 9ffc06e.

| Size | Parameter | Worst error | MC sigma | Share of sigma | Largest residual on the design | Result |
|---|---|---:|---:|---:|---:|---|
| nfet 0.15/0.13 | Vth0 (mV) | -0.0658 | 29.1598 | 0.2% | 0.9227 | within |
| nfet 0.15/0.13 | DIBL (mV/V) | -0.0051 | 0.7792 | 0.6% | 0.0419 | within |
| nfet 0.15/0.13 | r_c (1e-3) | -0.0932 | 15.9237 | 0.6% | 1.4229 | within |
| nfet 0.3/0.13 | Vth0 (mV) | -0.0332 | 19.6595 | 0.2% | 0.2104 | within |
| nfet 0.3/0.13 | DIBL (mV/V) | -0.0018 | 0.4729 | 0.4% | 0.0112 | within |
| nfet 0.3/0.13 | r_c (1e-3) | -0.0508 | 11.1733 | 0.5% | 0.2567 | within |
| pfet 0.15/0.13 | Vth0 (mV) | -0.0682 | 17.9296 | 0.4% | 1.4431 | within |
| pfet 0.15/0.13 | DIBL (mV/V) | -0.0110 | 1.4727 | 0.7% | 0.2226 | within |
| pfet 0.15/0.13 | r_c (1e-3) | -0.2020 | 13.3340 | 1.5% | 2.2711 | within |
| pfet 0.3/0.13 | Vth0 (mV) | +0.0160 | 11.9859 | 0.1% | 0.0251 | within |
| pfet 0.3/0.13 | DIBL (mV/V) | +0.0061 | 1.5801 | 0.4% | 0.0175 | within |
| pfet 0.3/0.13 | r_c (1e-3) | -0.0275 | 8.2951 | 0.3% | 0.1212 | within |

The draws of the map test reach 3.34 kit sigmas at most.

## Misses

No map exceeds 5% of its Monte Carlo sigma at the direct draws.

## Deck times

The decks ran on 8 workers at once, one ngspice thread each. The map decks column adds up a size's design decks, and the map test deck holds the direct draws of one size.

| Size | Map decks (s) | Map test deck (s) |
|---|---:|---:|
| nfet 0.15/0.13 | 4.38 | 0.32 |
| nfet 0.3/0.13 | 3.98 | 0.37 |
| pfet 0.15/0.13 | 3.96 | 0.32 |
| pfet 0.3/0.13 | 3.37 | 0.32 |

The alter check took 0.10 s, and this run of the stage 3.4 s including extraction and fits. A deck that a run reuses from build/maps keeps the time of the run that made it.
