# Draw maps at sg13g2_tt_1p20v_24p85c

On ihp-sg13g2 every transistor instance draws four mismatch values (w, l, delvto and factuo), so a cell transistor's Vth0, DIBL and fitted r_c are read from a draw map of its size. A map is a least-squares polynomial in the standardised draws z = (draw - nominal)/(kit sigma), with a cubic in each draw, the six pairwise products and a constant (19 terms). You can evaluate it from build/maps with numpy alone, and a draw beyond 6 kit sigmas fails with the instance, draw and value in its message.

Each size's design holds 81 copies of the nominal device in one deck: every draw's axis at 13 values from -6 to +6 sigmas, the corners of the 4-cube at plus and minus 2 and plus and minus 4 sigmas, and the centre. The draws are set with alter after the operating point and read back, and the copies are swept and extracted as the device stage does. A nominal instance of each size with the four draws of a mismatch sample (seed 520001) altered in gave that sample's currents at VG = VDD to a relative 7.3e-12 (lin3).

Made by `axmis maps` at commit 73733f4 with uncommitted changes from axmis_sg13g2.toml, with section mos_tt of the ihp-sg13g2 models at 1.2 V and 24.85 C.

## Map test

Each map is held against 20 direct kit draws of its size, copies that draw their own mismatch in one deck with section mos_tt_mismatch and a seed of their own (from 500001). Every copy's four draws are read back, and its parameters are extracted from its own sweeps and evaluated from the map. The error is the map's value less the direct one, and a map whose worst error exceeds 5% of its parameter's Monte Carlo sigma at its size fails the stage.

The Monte Carlo sigma is the SD of the mismatch stage's 200 samples at the size, from seed 300001, made by `axmis mismatch` at commit 73733f4 with uncommitted changes.

| Size | Parameter | Worst error | MC sigma | Share of sigma | Largest residual on the design | Result |
|---|---|---:|---:|---:|---:|---|
| nfet 0.15/0.13 | Vth0 (mV) | +1.9875 | 29.1598 | 6.8% | 6.1377 | miss |
| nfet 0.15/0.13 | DIBL (mV/V) | -0.0185 | 0.7792 | 2.4% | 0.0422 | within |
| nfet 0.15/0.13 | r_c (1e-3) | +2.5098 | 15.9237 | 15.8% | 8.0534 | miss |
| nfet 0.3/0.13 | Vth0 (mV) | -0.0365 | 19.6595 | 0.2% | 0.1882 | within |
| nfet 0.3/0.13 | DIBL (mV/V) | -0.0017 | 0.4729 | 0.4% | 0.0101 | within |
| nfet 0.3/0.13 | r_c (1e-3) | -0.1004 | 11.1733 | 0.9% | 0.2358 | within |
| pfet 0.15/0.13 | Vth0 (mV) | +3.3677 | 17.9296 | 18.8% | 10.7432 | miss |
| pfet 0.15/0.13 | DIBL (mV/V) | +0.0318 | 1.4727 | 2.2% | 0.2149 | within |
| pfet 0.15/0.13 | r_c (1e-3) | +4.5355 | 13.3340 | 34.0% | 8.4358 | miss |
| pfet 0.3/0.13 | Vth0 (mV) | +0.0175 | 11.9859 | 0.1% | 0.0258 | within |
| pfet 0.3/0.13 | DIBL (mV/V) | +0.0037 | 1.5801 | 0.2% | 0.0189 | within |
| pfet 0.3/0.13 | r_c (1e-3) | -0.0234 | 8.2951 | 0.3% | 0.1158 | within |

The draws of the map test reach 3.34 kit sigmas at most.

## Misses

- nfet_w0.15_l0.13 Vth0: worst error +0.001987, 6.8% of the Monte Carlo sigma. The fit's largest residual on the design, 0.006138, lies at (w -6, l +0, delvto +0, factuo +0) sigmas.
- nfet_w0.15_l0.13 r_c: worst error +0.00251, 15.8% of the Monte Carlo sigma. The fit's largest residual on the design, 0.008053, lies at (w -6, l +0, delvto +0, factuo +0) sigmas.
- pfet_w0.15_l0.13 Vth0: worst error +0.003368, 18.8% of the Monte Carlo sigma. The fit's largest residual on the design, 0.01074, lies at (w +6, l +0, delvto +0, factuo +0) sigmas.
- pfet_w0.15_l0.13 r_c: worst error +0.004535, 34.0% of the Monte Carlo sigma. The fit's largest residual on the design, 0.008436, lies at (w -2, l -2, delvto +2, factuo +2) sigmas.

A size with a miss is left out of the written maps in build/maps and stands in signoff/pending as miss:maps/RESULT/SIZE, so the cell Monte Carlo cannot take its transistors' parameters from a map that misses.

## Deck times

The decks ran on 6 workers at once, one ngspice thread each. The map test deck holds the direct draws of one size.

| Size | Map deck (s) | Map test deck (s) |
|---|---:|---:|
| nfet 0.15/0.13 | 5.27 | 0.76 |
| nfet 0.3/0.13 | 5.91 | 0.96 |
| pfet 0.15/0.13 | 7.91 | 0.71 |
| pfet 0.3/0.13 | 9.15 | 0.94 |

The alter check took 0.12 s, and this run of the stage 0.6 s including extraction and fits. A deck that a run reuses from build/maps keeps the time of the run that made it.
