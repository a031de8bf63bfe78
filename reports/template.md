# The slice template: why each number is what it is

Every number lives in `tcl/template.tcl` (um); the drawing (`layout/slices.tcl`), the
array tiler (`layout/array.tcl`), the macro tiler (`tcl/tiler.tcl`), the LEF and the tests read
it from there. Rule names are those of the kit's KLayout deck (`sg13g2_maximal.drc`) and layout
rules.

## Frame
| number | value | set by |
|---|---|---|
| `height` | 3.78 | the kit's `CoreSite` row height: a slice row sits beside `sg13g2_stdcell` rows. The isolated p-well fits in one row height (budget below), so no double row is needed. |
| `pitch` | 0.48 | the kit's `CoreSite` width; every slice width is a multiple of it. |
| `rail_w` | 0.44 | VDD and VSS on Metal1, centred on the row boundaries (y = 0 and y = 3.78) as in the kit's cells; half of each rail belongs to the neighbouring mirrored row. |
| `vbn_m3_y0..y1` | 3.58..3.98 | the VBN track on Metal3, 0.40 wide, centred on the VDD line. Rows mirror about their rails, so two rows share one track and the tracks keep a fixed pitch of two rows (7.56 um). It is its own net on its own layer, over the VDD rail (Metal1), clear of the gates: the earlier track ran over the poly strap at the row's middle. |
| `y_m2_y0..y1` | 0.45..0.75 | the Metal2 pin track, below the NMOS diffusion (0.93) and the gates' end caps (0.75): nothing of A or Y crosses a gate. A at its left end (from `m2_inset` to the first source column, fed by a Via1 on the first gate pad and a 0.24 Metal2 riser), Y from the first drain column's Via1 to `m2_inset` before the right end; 0.30 tall for M2.d with the shortest Y; the drain's Metal1 column reaches down to it, 0.23 above the VSS rail (M1.b 0.18). Neighbouring slices' pins are 0.24 apart (M2.b 0.21), so a tiler joins Y of one stage to A of the next with one Metal2 rectangle. |

## Vertical budget of the isolated p-well (y, bottom to top)
| number | value | set by |
|---|---|---|
| `nw_ring_half` | 0.31 | the NWell ring strip under VSS is y -0.31..0.31: NW.a 0.62 wide, shared by a mirrored neighbour. The end caps' ring sides are centred on their outer edges the same way. |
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
| slice width | ceil((0.51 n + 0.51 + 0.21) / 0.48) x 0.48 | n fingers: 1.44 for n = 1 (the kit's `sg13g2_inv_1` is 1.44 too). A strip of any n is drawn the same way (the tiler makes one per stage). |
| `drain_m1_w` | 0.21 | a Via1 (0.19) on the drain column with V1.c enclosure. |
| `m1_endcap` | 0.05 | M1.c1. |
| `via` | 0.20 | Magic's drawn Via1/Via2/Via3 (0.19 cut plus enclosure). |
| `via_pad` | 0.40 | Metal2/Metal3 landings of via stacks, 0.16 um^2 > M2.d/M3.d 0.144. |
| `track_m3`, `pin_m3_yc`, `pin_m3_w` | 0.48, 0.96, 0.20 | a macro's pins A (west edge) and Y (east edge): Metal3 strips 0.20 wide (M3.a) centred on y = 0.96, the second Metal3 routing track of the platform (`make_tracks Metal3 -y_pitch 0.48`), Metal3 being horizontal; 0.56 above the Metal3 pads of the VSS stacks (0.30) and 0.52 below the VBN pad of row 0's west edge (2.40), each joined to the Metal2 pin track by a Via2 and a 0.40 Metal3 riser. A macro placed at a y on the 0.48 grid keeps them on tracks. |
| `endcap_w`, `cap_tie_x0` | 1.44, 0.93 | an end cap is the ring's side (0.62 NWell-nBuLay centred on its outer edge) and a body tie: its p+ and n+ tie diffusions begin 0.93 from the edge (nmosi.b 1.24 from the nBuLay edge at -0.31, nmosi.c 0.62 from the ring) and end 0.255 before the next slice's diffusion (Act.b 0.21). The tie merged into the cap saves the 1.44 um tap each row end used to need. |
| `tap_w`, `tie_diff_w` | 0.96, 0.36 | the tap between caps: p+ (VBN) and n+ (VDD) ties 0.36 wide (0.36 x 0.74 = 0.27 um^2 of pSD, pSD.k 0.25), 0.30 from both edges. |
| `tie_m1_w`, `riser_w`, `riser_via_y`, `cap_riser_x` | 0.26, 0.28, 1.60, 0.44 | the p+ tie's Metal1 rises to a Via1 at 1.60 and a 0.28 Metal2 riser climbs to a Via2 under the VBN track (over the tie in a tap, 0.44 from the outer edge in a cap, so that the cap's n+ tie Metal1, 0.26 wide, takes a VDD strap's Via1). |
| `riser_via2_y` | 3.53 | the riser's Via2, with a Metal3 pad (`via_pad` wide) down from the VBN track to it: the riser's Metal2 ends at 3.675, 0.105 (half of M2.b 0.21) below the row edge, so a mirrored row's riser at any x is clear of it. On the edge (as before) two rows' risers a few tenths apart broke M2.b wherever a placer put them. |
| `psd_band_y0`, `psd_top` | 2.07, 3.79 | pSD drawn across the whole width (a Magic mask hint, written into each slice's own GDS) in the inverters, input stage, tie and filler: from 0.30 below the PMOS diffusion to 0.30 above it (pSD.i), 0.01 past the row edge, where the mirrored row's pSD meets it. Abutted slices' pSD then joins edge to edge in any tool's assembly; before, each slice's pSD stopped 0.135 short of its sides and only Magic's whole-array output closed the gaps (623 pSD.b/pSD.l in a KLayout assembly). |
| `ntie_y1`, `ntie_cont_y1`, `psd_tie_gap` | 3.10, 3.03, 0.03 | the taps' and caps' n+ (VDD) tie stops at 3.10 (contacts to 3.03), and their pSD strip runs from 0.03 above it (pSD.d1) to `psd_top`: every slice carries pSD along the whole VDD line, so rows mirrored about it see one unbroken strip whatever stands above or below (a tap beside an inverter in the row above otherwise left pSD.a slivers at the corners). |
| `vdd_stack_y`, `vbn_stack_y`, `cap_vss_x` | 2.90, 2.60, 1.10 | where a macro's Metal4 straps land: VDD on the right cap's n+ tie, VBN on the left cap's riser, VSS on the rails 1.10 from the cap's outer edge (their stacks inside the boundary: `rail_pad_w` 0.48 x `rail_pad_h` 0.30 pads, V3.c1 and M4.c1 met at the block's edge). |
| `sub_w`, `sub_tie_x0`, `sub_tie_w` | 1.92, 0.36, 0.60 | the test-only substrate tie (`ut_sub`), outside nBuLay: its p+ ends 0.65 before the next end cap's nBuLay (NBL.f 0.5), so that LVS sees a missing nBuLay. Not a library cell. |

## Macro numbers
| number | value | set by |
|---|---|---|
| `tap_reach` | 19.95 | LU.a (P+ Activ in NWell to an n+ NWell tie) and LU.b (N+ Activ in PWell to a p+ PWell tie): at most 20.00 from any portion of a diffusion. A tap or end cap holds both ties at one x, so one tap serves the diffusions up to 19.95 on either side of it (0.05 below the rule for rounding). `scripts/latchup.rb` checks every portion (the kit's deck checks LU.b per diffusion polygon). |
| `pwell_per_contact` | 50 | the rule manual's recommendation for isolated p-wells (nmosi note 4): at least one p-well contact per 50 um^2; every tie has two contacts. |
| `aspect_max` | 16 | the tiler's default limit on the longer side over the shorter. Rows cost area only when a stage must be split (its strips share a column, and the shorter stages' columns get fill in the rows they do not use), so the least area is usually one row. At 16:1 a one-row macro may be up to 60 um long, which holds every default-load stage list in one row (3 pF, N = 3: 49.9 x 3.78 um); a 4:1 limit would fold it into two rows with fill (210 um^2 against 189). A longer macro is then folded; `--aspect` sets another limit. |
| `join_m4_w`, `strap_m4_w` | 0.30, 0.40 | the Metal4 columns that join a stage's strips in several rows (Via3 with M4 enclosure), and the power straps. |

## The ring across a row
Each slice carries the bottom NWell strip, the PMOS NWell and nBuLay from edge to edge, so
abutted slices continue them; the end caps `ut_capl`/`ut_capr` close the ring with a 0.62
NWell-nBuLay side centred on their outer edge and hold a body tie. Rows mirror about their rails
and share the NWell strips, so a stack of rows is one nBuLay with one NWell hole (one isolated
p-well) per row. A macro's LEF SIZE is its rows' frame (a multiple of 3.78 by a multiple of
0.48): the half rails, the VBN track's half and the ring's 0.31 um lie outside it, as the kit's
cells' wells do.

## What Magic's GDS reader gets wrong here
Magic's cifin marks P+ Activ inside a narrow (< 2.28 um) NWell-over-nBuLay region as a
vertical PNP. A single un-mirrored top row has such a PMOS NWell (2.03 um), so the netgen
path extracts from Magic's own `.mag` files, never from GDS read back.
