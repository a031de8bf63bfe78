# The slice template: why each number is what it is

Every number lives in `tcl/template.tcl` (um); the drawing (`layout/slices.tcl`), the
array tiler (`layout/array.tcl`), the LEF and the tests read it from there. Rule names are
those of the kit's KLayout deck (`sg13g2_maximal.drc`) and layout rules.

## Frame
| number | value | set by |
|---|---|---|
| `height` | 3.78 | the kit's `CoreSite` row height: a slice row sits beside `sg13g2_stdcell` rows. The isolated p-well fits in one row height (budget below), so no double row is needed. |
| `pitch` | 0.48 | the kit's `CoreSite` width; every slice width is a multiple of it. |
| `rail_w` | 0.44 | VDD and VSS on Metal1, centred on the row boundaries (y = 0 and y = 3.78) as in the kit's cells; half of each rail belongs to the neighbouring mirrored row. |
| VBN track | Metal3, y 1.69..2.09 (centre 1.89 = height/2) | its own Metal3 track, never on a rail. Centred on the row, so in mirrored rows it stays at 1.89 + k x 3.78: a fixed pitch of one row height. Width 0.40 (M3.a 0.20, room for a Via2 with M3.c1 end cap). |
| pin tracks | one Metal2 track y 2.63..2.93 for the signal pins: A at its left end (from 0.12 to the first source column + 0.12, fed by a Via1 on the first gate pad and a 0.24 Metal2 riser), Y from the first drain column (Via1 - 0.045, Magic's directional Via1 enclosure) to 0.12 before the right end | neighbouring slices' pins are 0.24 apart (M2.b 0.21), so a tiler joins Y of one stage to A of the next with one Metal2 rectangle across their boundary; the track is 0.30 tall so that the shortest Y (one finger, 0.49 um) meets M2.d 0.144 um^2. A and Y stay 0.245 apart inside a slice. |

## Vertical budget of the isolated p-well (y, bottom to top)
| number | value | set by |
|---|---|---|
| `nw_ring_half` | 0.31 | the NWell ring strip under VSS is y -0.31..0.31: NW.a 0.62 wide, shared by a mirrored neighbour. |
| `nbl_y0`, `nbl_y1` | -0.31, 4.09 | nBuLay (Magic `dnwell`) under the whole slice, its edges on the NWell's outer edges, so NWell AND nBuLay forms the unbroken ring of nmosi.d (>= 0.62) with the PMOS NWell above. |
| `ndiff_y0` | 0.93 | nmosi.b: nBuLay encloses the iso-p-well Activ by 1.24 (0.93 + 0.31); this also gives NWell space 0.62 > nmosi.c 0.39. |
| `ndiff_y1` | 1.67 | NMOS finger width 0.74 (the kit's `sg13g2_inv_1` NMOS width). |
| `pnw_y0` | 2.06 | PMOS NWell bottom: nmosi.c, 0.39 from the iso-p-well Activ. |
| `pdiff_y0` | 2.37 | NW.c: NWell encloses P+ Activ by 0.31. |
| `pdiff_y1` | 3.49 | PMOS finger width 1.12 (as `sg13g2_inv_1`); 0.58 from the mirrored row's PMOS (Act.b 0.21), and the Metal1 drain column ends 0.19 below the VDD rail (M1.b 0.18). |
| `strap_y0..strap_y1` | 1.79..2.09 | the GatPoly strap joining the fingers, with the gate contacts: 0.12 above the NMOS Activ and 0.28 below the PMOS Activ (Gat.d 0.07, Cnt.e 0.14 for the contact). |
| `ncont_y0..ncont_y1` | 1.00..1.50 | two contacts (Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07); the source Metal1 ends 0.24 below the gate pad (M1.b 0.18). |
| `pcont_y0..pcont_y1` | 2.44..3.32 | three contacts; the drain Metal1 ends at 3.37, 0.19 below the VDD rail. |
| `poly_endcap` | 0.18 | Gat.c. |

## Horizontal numbers
| number | value | set by |
|---|---|---|
| `gate_l` | 0.13 | the minimum channel length of `sg13_lv_nmos`/`sg13_lv_pmos`. |
| `cont`, `cont_gate`, `cont_encl`, `poly_encl` | 0.16, 0.11, 0.07, 0.07 | Cnt.a, Cnt.f, Cnt.c, Cnt.d. A source/drain column pitch is 0.16 + 0.13 + 2 x 0.11 = 0.51. |
| `diff_margin` | 0.105 | half of Act.b (0.21): diffusions of abutted slices stay 0.21 apart. |
| slice width | ceil((0.51 n + 0.51 + 0.21) / 0.48) x 0.48 | n fingers: 1.44 for n = 1 (the kit's `sg13g2_inv_1` is 1.44 too). |
| `drain_m1_w` | 0.21 | a Via1 (0.19) on the drain column with V1.c enclosure. |
| `m1_endcap` | 0.05 | M1.c1. |
| `via` | 0.20 | Magic's drawn Via1/Via2 (0.19 cut plus M2.c). |
| `via_pad` | 0.40 | Metal2/Metal3 landing of the VBN via stack, 0.16 um^2 > M2.d/M3.d 0.144. |
| `endcap_w`, `endcap_nw_w` | 1.44, 0.62 | the end cap's NWell side of the ring is NW.a wide; the nearest iso-p-well Activ (in the next slice) is 1.545 from the nBuLay edge (nmosi.b 1.24) and 0.925 from the NWell (nmosi.c 0.39). |
| `tap_w`, `tap_diff_w` | 1.44, 0.60 | the p+ tap is 0.60 x 0.74 = 0.44 um^2 of pSD (pSD.k 0.25); its Metal1 rises to the VBN via stack (Via1, Metal2, Via2) at the track. The same slice holds the NWell's n+ tap to VDD. |
| `sub_w` | 1.92 | the test-only substrate tie (`ut_sub`), outside nBuLay (NBL.f 0.5 to its p+), so that LVS sees a missing nBuLay. Not a library cell. |

## The ring across a row
Each slice carries the bottom NWell strip, the PMOS NWell and nBuLay from edge to edge, so
abutted slices continue them; the end caps `ut_capl`/`ut_capr` close the ring with a 0.62
NWell side over nBuLay. Rows mirror about their rails and share the NWell strips, so a stack
of rows is one nBuLay with one NWell hole (one isolated p-well) per row. Tapless slices
(inverters) get their p-well bias only from `ut_tap`; they are signed off between taps.

## What Magic's GDS reader gets wrong here
Magic's cifin marks P+ Activ inside a narrow (< 2.28 um) NWell-over-nBuLay region as a
vertical PNP. A single un-mirrored top row has such a PMOS NWell (2.03 um), so the netgen
path extracts from Magic's own `.mag` files, never from GDS read back.
