# Body bias: the VBN range of the isolated p-well

Written by `make test` (tests/bodybias/bodybias.tcl) from ngspice on the Magic R+C extractions of the
slice bench (ut_capl, ut_inv_1, ut_tap, ut_capr) and of each default macro, with the junctions
the extraction has no device for measured on the layout (scripts/wells.rb): each isolated p-well against its
NWell ring and nBuLay (the kit's `dpwdnw`, anode VBN, cathode VDD) and each nBuLay against the substrate
(`ddnwpsub`, cathode VDD). The n+/p-well junctions are the NMOS sources (at VSS) and drains (at VDD or
VSS), inside the MOSFET models with the extracted AS/AD/PS/PD, bulk VBN. The kit states no VBN range.

## The range: VBN from -0.8 V to +0.2 V

- **Reverse end, -0.8 V: the NMOS drain n+/p-well junction.** An NMOS whose drain is at VDD sees its drain
  junction reverse-biased by VDD - VBN. We keep that at or below 2.0 V, the kit's lowest stated breakdown
  figure of an isolated LV NMOS (BVDSSNI013, min 2.0 V, SG13G2 process spec 2.3), at the highest supply
  characterised (1.2 V): VBN >= 1.2 - 2.0 = -0.8 V. (At the kit's 1.32 V fast supply the same rule
  gives -0.68 V.) There the junction current is still tiny (table below), and reverse bias
  past the end buys little: from -0.8 V to -1.6 V the leakage falls by only -0.1 % (ut_buf_225f, tt), 1.5 % (ut_buf_225f, ss), 0.9 % (ut_buf_3p, tt), 1.8 % (ut_buf_3p, ss).
- **Forward end, +0.2 V: the NMOS source n+/p-well junction.** For VBN > 0 every NMOS source
  (n+ at VSS) is forward-biased by VBN. The end is the largest VBN at which that junction's current stays within
  10 % of the bench's own leakage at VBN = 0, on every bench and at both corners.
  The next step, +0.3 V, fails on slices at ss: 290.34 pA against 379.99 pA of leakage.
- **Forward-biased junctions inside the range:** only the NMOS source junctions, for VBN > 0, by VBN volts, with
  the currents below. The p-well/NWell junction (reverse-biased by VDD - VBN) and the nBuLay/substrate junction
  (by VDD) are reverse-biased at every point; for VBN < 0 every n+/p-well junction is reverse-biased too.

## Currents and threshold per bench

I(n+) is the current from VBN into the n+/p-well junctions (positive: forward; the larger of A low and A high);
I(p-well) the current into the p-well/NWell junction (negative: reverse); leakage is I(VDD), mean of A low and
high; per um^2 is per um^2 of isolated p-well. tt: 1.20 V, 25 C; ss: 1.08 V, 125 C.

| bench | p-well [um^2] | corner | VBN [V] | threshold [V] | leakage [nA] | I(n+) [pA] | I(n+) [pA/um^2] | I(p-well) [pA] | I(p-well) [pA/um^2] | n+ source junction |
|---|---|---|---|---|---|---|---|---|---|---|
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | -0.8 | 0.6485 | 0.049 | -0.00 | -0.0001 | -12.00 | -1.5171 | reverse |
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | -0.4 | 0.6294 | 0.048 | -0.00 | -0.0001 | -9.60 | -1.2137 | reverse |
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | +0.0 | 0.6059 | 0.051 | 0.00 | 0.0000 | -7.20 | -0.9102 | 0 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | +0.1 | 0.5991 | 0.055 | 0.00 | 0.0001 | -6.60 | -0.8344 | forward by 0.1 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | +0.2 | 0.5916 | 0.062 | 0.01 | 0.0007 | -6.00 | -0.7585 | forward by 0.2 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | tt | +0.3 | 0.5835 | 0.076 | 0.05 | 0.0059 | -5.40 | -0.6827 | forward by 0.3 V (outside the range) |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | -0.8 | 0.5872 | 0.332 | -0.75 | -0.0943 | -11.68 | -1.4768 | reverse |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | -0.4 | 0.5685 | 0.340 | -0.45 | -0.0569 | -9.27 | -1.1716 | reverse |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | +0.0 | 0.5453 | 0.380 | 0.00 | 0.0000 | -6.85 | -0.8666 | 0 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | +0.1 | 0.5384 | 0.410 | 1.16 | 0.1467 | -6.25 | -0.7903 | forward by 0.1 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | +0.2 | 0.5309 | 0.463 | 17.22 | 2.1767 | -5.65 | -0.7141 | forward by 0.2 V |
| slice bench (ut_inv_1, ut_tap) | 7.9 | ss | +0.3 | 0.5226 | 0.567 | 290.34 | 36.7052 | -5.05 | -0.6379 | forward by 0.3 V (outside the range) |
| ut_buf_225f | 19.7 | tt | -0.8 | 0.6454 | 0.349 | -0.01 | -0.0007 | -12.00 | -0.6101 | reverse |
| ut_buf_225f | 19.7 | tt | -0.4 | 0.6276 | 0.356 | -0.01 | -0.0004 | -9.60 | -0.4881 | reverse |
| ut_buf_225f | 19.7 | tt | +0.0 | 0.6056 | 0.402 | -0.00 | -0.0002 | -7.20 | -0.3660 | 0 V |
| ut_buf_225f | 19.7 | tt | +0.1 | 0.5991 | 0.436 | 0.00 | 0.0001 | -6.60 | -0.3355 | forward by 0.1 V |
| ut_buf_225f | 19.7 | tt | +0.2 | 0.5921 | 0.496 | 0.03 | 0.0017 | -6.00 | -0.3050 | forward by 0.2 V |
| ut_buf_225f | 19.7 | tt | +0.3 | 0.5844 | 0.612 | 0.30 | 0.0150 | -5.40 | -0.2745 | forward by 0.3 V (outside the range) |
| ut_buf_225f | 19.7 | ss | -0.8 | 0.5838 | 2.000 | -5.27 | -0.2679 | -12.18 | -0.6190 | reverse |
| ut_buf_225f | 19.7 | ss | -0.4 | 0.5666 | 2.077 | -3.24 | -0.1648 | -9.75 | -0.4955 | reverse |
| ut_buf_225f | 19.7 | ss | +0.0 | 0.5450 | 2.418 | -0.47 | -0.0237 | -7.32 | -0.3721 | 0 V |
| ut_buf_225f | 19.7 | ss | +0.1 | 0.5385 | 2.659 | 4.98 | 0.2532 | -6.71 | -0.3413 | forward by 0.1 V |
| ut_buf_225f | 19.7 | ss | +0.2 | 0.5314 | 3.091 | 74.43 | 3.7839 | -6.11 | -0.3105 | forward by 0.2 V |
| ut_buf_225f | 19.7 | ss | +0.3 | 0.5236 | 3.927 | 1226.91 | 62.3747 | -5.50 | -0.2797 | forward by 0.3 V (outside the range) |
| ut_buf_3p | 119.5 | tt | -0.8 | 0.6456 | 3.454 | -0.12 | -0.0010 | -36.00 | -0.3013 | reverse |
| ut_buf_3p | 119.5 | tt | -0.4 | 0.6277 | 3.549 | -0.08 | -0.0006 | -28.80 | -0.2410 | reverse |
| ut_buf_3p | 119.5 | tt | +0.0 | 0.6056 | 4.022 | -0.03 | -0.0002 | -21.60 | -0.1808 | 0 V |
| ut_buf_3p | 119.5 | tt | +0.1 | 0.5991 | 4.365 | 0.02 | 0.0002 | -19.80 | -0.1657 | forward by 0.1 V |
| ut_buf_3p | 119.5 | tt | +0.2 | 0.5921 | 4.972 | 0.32 | 0.0027 | -18.00 | -0.1506 | forward by 0.2 V |
| ut_buf_3p | 119.5 | tt | +0.3 | 0.5844 | 6.137 | 2.81 | 0.0236 | -16.20 | -0.1356 | forward by 0.3 V (outside the range) |
| ut_buf_3p | 119.5 | ss | -0.8 | 0.5841 | 18.779 | -47.09 | -0.3941 | -39.07 | -0.3270 | reverse |
| ut_buf_3p | 119.5 | ss | -0.4 | 0.5667 | 19.565 | -27.96 | -0.2340 | -31.70 | -0.2653 | reverse |
| ut_buf_3p | 119.5 | ss | +0.0 | 0.5450 | 22.988 | -2.78 | -0.0233 | -24.35 | -0.2038 | 0 V |
| ut_buf_3p | 119.5 | ss | +0.1 | 0.5385 | 25.406 | 40.91 | 0.3424 | -22.51 | -0.1884 | forward by 0.1 V |
| ut_buf_3p | 119.5 | ss | +0.2 | 0.5314 | 29.724 | 567.67 | 4.7508 | -20.68 | -0.1731 | forward by 0.2 V |
| ut_buf_3p | 119.5 | ss | +0.3 | 0.5235 | 38.088 | 9139.84 | 76.4904 | -18.85 | -0.1577 | forward by 0.3 V (outside the range) |

The whole sweep (-1.6 to 0.6 V) is in build/bodybias/.

## Liberty at body bias (tt)

Each default macro's tt Liberty at the two ends of the range beside VBN = 0 (written by `bin/ushertaper macro`
from ngspice on the same extraction, VBN held at the stated value). Delay: mean of cell_rise and cell_fall at the
design input transition and load; leakage: cell_leakage_power, VDD and VBN supplies. Checked by
tests/bodybias/bias_lib.tcl (OpenSTA reads the files; the forward delay and the reverse leakage are lower).

| macro | VBN [V] | Liberty | delay [ps] | vs VBN = 0 | leakage [pW] | vs VBN = 0 |
|---|---|---|---|---|---|---|
| ut_buf_225f | +0.00 | ut_buf_225f_tt_1p20V_25C.lib | 276.1 | +0.0 % | 482.4 | +0.0 % |
| ut_buf_225f | +0.20 | ut_buf_225f_tt_1p20V_25C_vbnp0p20.lib | 267.3 | -3.2 % | 596.6 | +23.7 % |
| ut_buf_225f | -0.80 | ut_buf_225f_tt_1p20V_25C_vbnm0p80.lib | 309.6 | +12.1 % | 428.0 | -11.3 % |
| ut_buf_3p | +0.00 | ut_buf_3p_tt_1p20V_25C.lib | 489.8 | +0.0 % | 4826.5 | +0.0 % |
| ut_buf_3p | +0.20 | ut_buf_3p_tt_1p20V_25C_vbnp0p20.lib | 473.2 | -3.4 % | 5969.8 | +23.7 % |
| ut_buf_3p | -0.80 | ut_buf_3p_tt_1p20V_25C_vbnm0p80.lib | 553.8 | +13.1 % | 4173.4 | -13.5 % |

Forward bias buys a few per cent of delay at the cost of the source junctions' forward current (above);
reverse bias trades delay for leakage. OpenSTA: PASS sta: OpenSTA read 6 Liberty files without warnings (read ut_buf_225f_tt_1p20V_25C: 1 cells;read ut_buf_225f_tt_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_225f_tt_1p20V_25C_vbnm0p80: 1 cells;read ut_buf_3p_tt_1p20V_25C: 1 cells;read ut_buf_3p_tt_1p20V_25C_vbnp0p20: 1 cells;read ut_buf_3p_tt_1p20V_25C_vbnm0p80: 1 cells;)
