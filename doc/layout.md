# Cell layout

A restick cell is two diffusion strips crossed by vertical gates. The nfet strip runs from 0.235 um up (0.65 um at full width) and the pfet strip from 2.485 um down (1.00 um at full width), at the heights of sky130_fd_sc_hd, so that both strips line up with the kit's cells on either side. Every gate is one poly line through both strips, and the Euler order puts the same input at the same column in both rows. Between two gates lies a diffusion slot, which carries one net in each strip.

## Columns

| Column | Position | Use |
|---|---|---|
| L | 0.10 um left of the first slot | li1 only, for a net that must pass the first gate's contact |
| slot k | 0.28 um, then 0.48 um apart | diffusion contacts of that slot in both strips |
| gate k | 0.24 um right of slot k-1 | the poly line, its polysilicon contact at 1.165 um |
| split k | 0.56 um right of slot k, where a strip breaks | diffusion contacts right of the break |
| R | 0.10 um right of the last slot | li1 only |

The 0.48 um gate pitch is set by the polysilicon contact pads. Each pad is 0.27 um wide (licon.8), two pads on neighbouring gates must be 0.21 um apart (poly.2), and the channel between the strips holds only one row of them. The contact must sit at 1.160 to 1.165 um, 0.19 um above the nfet strip (licon.14) and 0.235 um below the pfet strip (licon.9 with psdm.5a), so every pad is at 1.165 um. The end slots have 0.06 um of diffusion beyond the contact so that a contact may sit 0.04 um from the strip's edge (licon.5a and licon.5c).

A slot between two gates can be widened from 0.48 um to 0.68 um. li1 in a slot is then 0.34 um from the contacts on both sides, exactly li.3 apart, which is the only way for a net to cross the channel between two gate contacts. The router tries no widening first, then one slot, then two, and keeps the first set that routes.

## Rows

| Row | y (um) | Use |
|---|---|---|
| 0 | 0.000 | VGND rail |
| 1 | 0.360 | nfet contacts, low |
| 2 | 0.700 | nfet contacts, high, and straps over them |
| 3 | 1.165 | polysilicon contacts |
| 4 | 1.615 | pfet contacts, low |
| 5 | 1.955 | pfet contacts |
| 6 | 2.295 | pfet contacts, high |
| 7 | 2.720 | VPWR rail |

The rows are at least 0.34 um apart, so li1 squares on neighbouring rows are always li.3 apart and only neighbouring columns can clash. A strap at row 2 passes over a VGND contact at row 1, which is how the kit's o21ai_1 and a221oi_1 pass one pull-down node over another.

## What the router may draw

Each grid point holds at most one net. A square of li1 (0.17 um) is drawn on every point that holds a net, and a segment joins two neighbouring points of one net. A diffusion contact needs li1 0.08 um past it on both sides in one direction (li.5 as Magic checks it), from a segment or from a pad of 0.08 um. A pin is a tab from one of its net's squares over a crossing of the sky130hd li1 tracks (x = 0.23 + 0.46k, y = 0.17 + 0.34j), large enough for a whole mcon. Every one of these pieces is a rectangle known before solving. Two pieces that could come closer than 0.17 um may both be drawn only if they share an edge and carry one net, or if their squares are neighbours on one net and a third piece is drawn that covers the whole gap between them and shares an edge with each. The segment between the two squares is such a piece only where the pieces reach no further than it does. For example, restick at commit fc6145b built re_oai21_1 with every nfet at 0.36 um with a tab of B1 that rose 0.025 um above the segment to B1's polysilicon pad, and signoff's drc of that build reported the 0.10 um notch as li.3 in both Magic and KLayout.

Connectivity is posed as a distance that falls along every net to its root (a rail, the first gate contact, or the first contact of a diffusion net). The objective is the least li1: four units a square and one unit a pad or tab.

## Example

`make library` leaves a picture of each cell's routing in build/CELL/route.txt, top row first, with one letter a net and a bracket on each diffusion contact. At commit 591acd6, re_oai21_1 was built in the order B1, A2, A1 and routed as below, with slot 1 widened. The output crosses the channel on column L, outside the first gate's contact, and the pull-down node na is strapped at row 2 from slot 1 to slot 3 over the VGND contact in slot 2.

```
         L  c0  g1  c1  g2  c2  g3  c3   R
 2720    e   e   e   e   e   e   e   e   e      a = A1, b = A2, c = B1
 2295    .  [E   .   .   .   .   .  [E   .      d = VGND, e = VPWR
 1955    .   .   .   .   .   .   .   .   .      f = Y, g = na
 1615    f   f   f  [F   .   .   .   .   .
 1165    f   .   c   .   b   .   a   .   .
  700    f   .   .  [G   g   g   g  [G   .
  360    f  [F   .   .   .  [D   .   .   .
    0    d   d   d   d   d   d   d   d   d
```

## Broken strips

Some functions have no order that walks both rows without a break. tests/cases/case_oai222.cdl is one, and its comment shows why. Where either row breaks at slot k, the slot is split into two contact columns. Slot k keeps its place 0.24 um right of gate k, and a second column, split k, stands 0.56 um further right and 0.24 um left of gate k+1. The broken row's diffusion ends 0.145 um past the contact on slot k, as it does at the cell's ends (licon.5c), and starts again 0.145 um before split k. That leaves 0.27 um between the two ends, which is difftap.3, and 0.31 um of diffusion beyond each gate, more than the 0.25 um of poly.7. The other row runs on through the slot.

In the broken row, slot k carries the left region's net and split k the right region's net, and each is a terminal of its own. In the unbroken row the slot's one net may take its contact on either column. A net on more than one region needs li1, as it does without a break, so the two sides of a break are joined by li1 wherever they carry one net. A split slot is never widened, because its polysilicon pads are already 0.77 um apart. Note that li1 cannot cross the channel there either, because each contact column stands 0.24 um from a gate's pad.

Orders come from the solver with the fewest breaks first and then the fewest output regions. Up to six orders of one break count are routed. When none of them routes, the search asks for orders with more breaks, with at most 24 orders in all.

For example, at commit 591acd6 `make breaks` built case_oai222 in the order A2, A1, B1, B2, C2, C1. The nfet strip breaks at slot 3, with n2 on the left and n1 on the right, and the pfet strip runs on through the split slot, where pb needs no contact because it has only that one region. In route.txt the split column is headed s3. n1 runs along row 1 from slot 0 to split 3, under the contacts of Y and n2, and n2 joins its three regions along row 2.

```
         L  c0  g1  c1  g2  c2  g3  c3  s3  g4  c4  g5  c5  g6  c6   R
 2720    h   h   h   h   h   h   h   h   h   h   h   h   h   h   h   h      a = A1, b = A2, c = B1
 2295    .   .   .   .   .  [H   .   i   i   i  [I   .   .   .  [H   .      d = B2, e = C1, f = C2
 1955    .  [I   i   i   i   i   i   i   c   c   c   c   .   .   .   .      g = VGND, h = VPWR
 1615    .   .   .   .   .   i   c   c   c   .   .   .   .   .   .   .      i = Y, j = n1, k = n2
 1165    .   .   b   .   a   i   c   .   .   d   .   f   .   e   .   .
  700    .   .   .  [I   i   i   .  [K   k   k  [K   k   k   k  [K   .
  360    .  [J   j   j   j  [J   j   j  [J   .   .   .  [G   .   .   .
    0    g   g   g   g   g   g   g   g   g   g   g   g   g   g   g   g
```

## A net that is both a diffusion net and a gate

In re_mux2i_1 the select inverter's output S_N is a diffusion net at the two ends of the strips and the gate of the middle column. The router needs nothing special for it: S_N's polysilicon contact is one more terminal of the net, beside its two diffusion contacts, and the distance that falls along the net reaches all three. The same holds for a signal that owns two columns, as S does here; its two polysilicon contacts are joined by li1 like any two terminals of one net.

At commit f759b00, `make library` built re_mux2i_1 in the order S, A0, S_N, A1, S, in the kit peer's eight sites, with slots 2, 3 and 4 widened to 0.68 um. S_N joins the nfet contact at slot 0 to its gate in column g3 along row 2, and passes under Y's nfet contact at slot 3 along row 1 to reach the pfet contact at slot 5 through column R. Y crosses the channel in the widened slot 3. S joins its two gates over the pfet strip along row 6, above Y's pfet contact. The second review of the plan (case C3 in doc/design_review.rst) expected no room for S_N to pass Y on a grid of li1 tracks; on rows that follow the contacts, the lower nfet row gives it that room.

```
         L  c0  g1  c1  g2  c2  g3  c3  g4  c4  g5  c5   R
 2720    f   f   f   f   f   f   f   f   f   f   f   f   f      a = A0, b = A1, c = S
 2295    .  [F   .   c   c   c   c   c   .  [F   .   .   .      d = S_N, e = VGND, f = VPWR
 1955    .   .   c   c   .  [G   g   c   c   .   .  [D   d      g = Y
 1615    .   .   c   .   a   .   g   g   c   c   c   .   d
 1165    .   .   c   .   a   d   d   g   b   .   c   .   d
  700    .  [D   d   d   d   d   .  [G   .   d   d   d   d
  360    .   .   .  [E   .   d   d   d   d   d   .  [E   .
    0    e   e   e   e   e   e   e   e   e   e   e   e   e
```
