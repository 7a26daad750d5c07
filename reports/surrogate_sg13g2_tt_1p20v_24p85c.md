# Surrogate at sg13g2_tt_1p20v_24p85c

The surrogate of a latch case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of the cell. Each transistor's parameters come from the written draw map of its size at its four printed draws (w, l, delvto and factuo). The regression and its degree rule are those of sky130, and the predicted sigma_Qcrit is the SD of the surrogate over 20000 draws of every transistor from the mismatch model, from seed 1.

Made by `axmis surrogate` and `axmis report` at commit 3ca7ab3, with the draw maps of nfet_w0.3_l0.13, pfet_w0.3_l0.13. `axmis cells` at commit 3ca7ab3 ran no sample of decks/generated/strike_latch_sg13g2_tt_1p20v_24p85c.sp and no attribution search, because no latch case could be mapped.

No case has a surrogate in this run, so the report holds no prediction, replay, attribution or variance split.

## Misses

2 of 2 cases fail before any fit, and have no surrogate:

- latch_n1: no written draw map of xtn (nfet_w0.15_l0.13), xtp (pfet_w0.15_l0.13), xfp (pfet_w0.15_l0.13), xfn (nfet_w0.15_l0.13), xbp1 (pfet_w0.15_l0.13), xbp2 (pfet_w0.15_l0.13), xbn2 (nfet_w0.15_l0.13), xbn1 (nfet_w0.15_l0.13); the written maps hold nfet_w0.3_l0.13, pfet_w0.3_l0.13 (axmis cells)
- latch_n0: no written draw map of xtn (nfet_w0.15_l0.13), xtp (pfet_w0.15_l0.13), xfp (pfet_w0.15_l0.13), xfn (nfet_w0.15_l0.13), xbp1 (pfet_w0.15_l0.13), xbp2 (pfet_w0.15_l0.13), xbn2 (nfet_w0.15_l0.13), xbn1 (nfet_w0.15_l0.13); the written maps hold nfet_w0.3_l0.13, pfet_w0.3_l0.13 (axmis cells)

## Pending rows

These rows of this run go into signoff/pending.

```
miss:surrogate/sg13g2_tt_1p20v_24p85c/latch_n1 latch_n1: no written draw map of xtn (nfet_w0.15_l0.13), xtp (pfet_w0.15_l0.13), xfp (pfet_w0.15_l0.13), xfn (nfet_w0.15_l0.13), xbp1 (pfet_w0.15_l0.13), xbp2 (pfet_w0.15_l0.13), xbn2 (nfet_w0.15_l0.13), xbn1 (nfet_w0.15_l0.13); the written maps hold nfet_w0.3_l0.13, pfet_w0.3_l0.13, so the case has no surrogate and is left out of the written model, axmis cells
miss:surrogate/sg13g2_tt_1p20v_24p85c/latch_n0 latch_n0: no written draw map of xtn (nfet_w0.15_l0.13), xtp (pfet_w0.15_l0.13), xfp (pfet_w0.15_l0.13), xfn (nfet_w0.15_l0.13), xbp1 (pfet_w0.15_l0.13), xbp2 (pfet_w0.15_l0.13), xbn2 (nfet_w0.15_l0.13), xbn1 (nfet_w0.15_l0.13); the written maps hold nfet_w0.3_l0.13, pfet_w0.3_l0.13, so the case has no surrogate and is left out of the written model, axmis cells
```
