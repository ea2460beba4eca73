# Cell layout

A restick cell is two diffusion strips crossed by vertical gates. The nfet strip runs from 0.235 um up (0.65 um at full width) and the pfet strip from 2.485 um down (1.00 um at full width), at the heights of sky130_fd_sc_hd, so that both strips line up with the kit's cells on either side. Every gate is one poly line through both strips, and the Euler order puts the same input at the same column in both rows. Between two gates lies a diffusion slot, which carries one net in each strip.

## Placement

Each device has its own width, on the 0.005 um grid, from the least (0.36 um nfet, 0.42 um pfet) to the strip (0.65 um, 1.00 um). The strip's edge on the rail side stays at the kit's height and the channel side moves with the width. restick places every gate line before any routing problem is written (src/place.rs), from what each slot holds and the widths beside it:

| Slot | Least pitch | Rules |
|---|---|---|
| no diffusion contact in either strip | 0.36 um | poly.1a 0.15 plus poly.2 0.21 |
| a diffusion contact in either strip | 0.42 um | poly.1a, twice licon.11a 0.05 (inside areaid.standardc) and licon.1 0.17 |
| devices of different widths on either side, in either strip | 0.475 um | poly.7 0.25 past the wider gate and poly.4 0.075 clear of the narrower gate line |
| a strip breaks | 0.94 um (0.98 um) | two end contacts with their enclosures and difftap.3 0.27 between the two diffusion ends |

A slot holds a diffusion contact where its net needs li1 in either strip: a supply, a pin, or a net on more than one region. At a width step the wider device's diffusion runs on to 0.075 um short of the narrower gate line, and the contact in that slot takes the rows that the narrower height allows. A contact row is kept only where the diffusion drawn encloses the licon by licon.5a on every side and by licon.5c on two opposite sides, so the rows follow the widths.

Each end of the cell takes one of three shapes. Tight: the outer gate stands 0.47 um from the cell edge, the end contact keeps licon.5a 0.04 um in x, and only the rows that keep licon.5c 0.06 um in y remain (row 2 of a full nfet strip, rows 5 and 6 of a full pfet strip). Wide: 0.49 um, with licon.5c in x and every row that licon.5a allows in y. Crossing: 0.51 um, so that li1 can cross the channel between the cell edge and the outer gate's pad on its line, li.3 from the pad and half of li.3 from the edge. A broken slot takes tight or wide contacts the same way.

The outer loop tries site counts upward from the least that the least pitches and tight ends allow. For each count it lists the shapes that fit: every choice of the two ends and of the broken slots' contacts, with each inner slot at its least pitch, at 0.48 um (two pads on their lines) or at 0.68 um (li1 between two pads on their lines). The roomiest come first, because a shape that does not route at a site count leaves little hope for a tighter one at that count. A shape whose pads cannot all keep poly.2, or with a region of a routed net that has no contact row, is refused before solving. At most four shapes a count and sixteen routing problems an order go to z3, each with every piece at a fixed place, and at most two counts past the least are tried, or up to the count that `--ceiling` gives. Once a shape routes, up to three tighter shapes at the same count are solved, fewest widened slots first, and the first that routes is kept: a widened slot adds diffusion, and with it capacitance, to the nets beside it. At the commit before that step, re_aoi211_1 kept slots of 0.42, 0.68 and 0.68 um, and its A2 falling arc read 1.023 of a211oi_1's delay at ss, 5 fF, 50 ps in a `signoff run` on the working tree before that commit; with the step it took 0.42, 0.48 and 0.42 um. Since contacts hold licon stacks, that tighter shape routes with six licons short of full stacks against two, and it is kept all the same, as the section Licon stacks explains.

## Polysilicon pads

A pad is licon.1 with licon.8 and licon.8a round it, 0.27 by 0.33 um of poly, with li1 0.17 by 0.33 um over it (li.5). Each gate may take its pad:

| Pad | Where | Who may take it |
|---|---|---|
| on its line | centred on the gate line at y = 1.160 um | every gate |
| jogged 0.06 um outward | beside its line, away from the cell's middle | the outer gates; this is what a neighbour on its line 0.42 um away needs for poly.2 |
| jogged 0.21 um outward | over the end contact column | the outer gates |
| raised | over the end contact column at y = 1.465 um | an outer gate whose pfet is 0.70 um wide or less |

The row of pads sits at 1.160 um: licon.14 puts the licon 0.19 um above a full nfet strip, and licon.9 puts it 0.11 um below the kit's psdm edge at 1.355 um. Magic checks a poly contact 0.235 um from p-diffusion (licon.9 with psdm.5a). A raised pad's licon stands exactly that far below a pfet narrowed to 0.70 um. psdm then steps up round it: it gives way from 0.11 um beside the licon to the cell edge, up to 0.11 um above it, and the step must leave psdm.5a 0.125 um round every p-diffusion, or the pad is not offered. Neither deck checks licon.9 against psdm, so restick keeps it by construction, and geometry::draw refuses a layout whose raised licon comes closer to psdm than 0.11 um. npc runs across the whole cell at the pad row, 0.975 to 1.345 um, as the kit draws it, so that the bands of neighbouring cells merge, and over a raised pad it runs on to the cell edge.

Fingers of one input that stand side by side share one pad, as in the kit's a21oi_2 and o21ai_2. A poly strap 0.33 um tall joins their lines across the slot between them in the pad row, and the pad may sit on the line of either finger, or jog outward where the pair ends the cell. The strap and the pad are drawn as one rectangle, and the second finger takes no pad of its own. A slot between strapped fingers is never widened for pads. li1 may cross the channel over the strap, because only the pad's licon and li1 stand in the way, and in re_aoi21_2 (order A2 A1 A1 A2 B1 B1) Y crosses over B1's strap while B1's pad jogs outward over the end contact column.

The solver picks one pad a gate, or one for each group of strapped fingers, and any two pads that would break poly.2 are barred as a pair. A pad's li1 joins one grid square, its anchor: the channel square of its column, or for a raised pad the row 4 square of the end contact column. A gate net that reaches no diffusion has its root at the first gate's pad, wherever the solver puts it.

## Columns

| Column | Position | Use |
|---|---|---|
| L | 0.17 um from the left edge | li1 only, li.3 over the cell edge from the next cell's li1 |
| c0, ck | 0.21 um outside the outer gates, and in the middle of each inner slot | diffusion contacts |
| gk | gate line k | li1 over the gate; the on-line pad's anchor |
| sk | 0.21 um left of gate k+1, where a strip breaks at slot k | contacts right of the break |
| xk | 0.34 um inside the gate next to an outer gate that may take a raised pad | li1 crossing the channel beside the raised pad |
| R | 0.17 um from the right edge | li1 only |

## Rows

| Row | y (um) | Use |
|---|---|---|
| 0 | 0.000 | VGND rail |
| 1 | 0.360 | nfet contacts inside the strip (licon.5a 0.04 um above the strip's bottom) |
| 2 | 0.700 | nfet contacts, and straps over them |
| 3 | 1.040 | li1 in the channel, under the pad row, li.3 above row 2 and below a raised pad's li1 |
| 4 | 1.620 | pfet contacts, low; the anchor of a raised pad |
| 5 | 1.960 | pfet contacts |
| 6 | 2.300 | pfet contacts, high, with room for li1 0.08 um above a licon and li.3 below the VPWR rail's li1 |
| 7 | 2.720 | VPWR rail |

Pads, tabs and squares are rectangles, and every pair that could break li.3 is held apart or joined pair by pair, so rows and pads need not be a full spacing apart. The rails are li1 across the whole cell, so a piece of a rail's net that reaches into the rail merges with it wherever it stands. A strap at row 2 passes over a VGND contact at row 1, as in the kit's o21ai_1 and a221oi_1.

A narrow strip holds one contact row, and li1 alone cannot always join a net around it. In re_aoi221_1_wmin (every pfet at 0.42 um) the pfet strip holds only row 6. In the order A2, A1, C1, B2, B1, Y's pfet contact on slot 4 then lies between pc's contacts on slots 3 and 5, and pc cannot reach round Y to join them. The 8-site problem of that order was unsat, and with pc's or Y's connectivity left out it was sat.

## What the router may draw

Each grid point holds at most one net. A square of li1 (0.17 um) is drawn on every point that holds a net, and a segment joins two neighbouring points of one net. A diffusion contact needs li1 0.08 um past it on both sides in one direction (li.5 as Magic checks it), from a segment or from a pad of 0.08 um. A pin is a tab from a square over a crossing of the sky130hd li1 tracks (x = 0.23 + 0.46k, y = 0.17 + 0.34j), large enough for a whole mcon; the square may stand up to half a track pitch from the crossing in x and 0.17 um in y. A tab carries its square's net, so one tab serves whichever pin that net is, and a pin needs one tab on a square of its net. Every one of these pieces is a rectangle known before solving. Two pieces that could come closer than 0.17 um may both be drawn only if they share an edge and carry one net, or if their squares are neighbours on one net and a third piece is drawn that covers the whole gap between them and shares an edge with each. The segment between the two squares is such a piece only where the pieces reach no further than it does. For example, restick at commit fc6145b built re_oai21_1 with every nfet at 0.36 um with a tab of B1 that rose 0.025 um above the segment to B1's polysilicon pad, and signoff's drc of that build reported the 0.10 um notch as li.3 in both Magic and KLayout.

The problem is written in three parts. src/route/shapes.rs lists the pieces that may be drawn, each with the literal that draws it and the squares whose net it carries. src/route/clashes.rs finds every pair of pieces closer than li.3 and says what bars them: li1 that touches merges into one net, and li1 that does not touch must keep 0.17 um unless more li1 of one net fills the whole gap. src/route/problem.rs writes the text: one net a square, the pads, the licons, the clashes by rule, li.6, connectivity and the objectives. A rule is therefore read and changed in one place.

Connectivity is posed as a distance that falls along every net to its root (a rail, the pad of the first gate, or the first contact of a diffusion net). A square must join a neighbour of its net (li.6) unless a pad's li1 lies over it.

## Licon stacks

Every diffusion contact takes as many licons as the rows of its column hold: two in a 0.65 um nfet strip (rows 1 and 2) and three in a 1.00 um pfet strip (rows 4 to 6), 0.17 um apart (licon.2), each enclosed by licon.5a in y, with licon.5c in x where the strip runs on and at a wide end. The kit's cells stack contacts the same way. We cannot leave it to extraction to show the difference, because the capacitance-only extraction that the peer benches use does not see a licon's resistance (585 ohm each over p-diffusion in Magic's extraction). li1 covers the whole stack, with 0.08 um pads or segments past its end licons.

A stack can only be full where its li1 is free, and a net crossing the strip needs those squares too. The problem therefore has two objectives, which z3 takes in turn: first the licons short of full stacks (a soft licon for each row of a contact on one column, or at least two, then three, for a region that may take its contact on either column of a split slot), then the least li1, four units a square and one unit a contact pad or tab. Between orders the fewer licons short comes after width and before li1 area. The tightening step, though, keeps a tighter shape even where it gives up licons, because in re_aoi211_1, the one cell where the two differ, the widened slots cost more delay than the licons save. We measured this on re_aoi211_1 with `signoff run signoff/restick.toml --only spec` on two clean clones of commit c324148, one as committed (slots of 0.42, 0.68 and 0.68 um, 16 licons, two short) and one whose tightening step kept the tighter shape (0.42, 0.48 and 0.42 um, 12 licons, six short). Each ran with the library extracted as capacitance only, as the specification's rows are, and again with `parasitics = "rc"` for our cells, whose licons then count, while the peers stay capacitance only (finding R15 of the design review).

| re_aoi211_1 against a211oi_1, worst delay ratio | Capacitance only | rc for our cell |
|---|---|---|
| 0.42, 0.68, 0.68 um, 16 licons | 1.034 (ss, 5 fF, 50 ps) | 1.107 (tt, 20 fF, 50 ps) |
| 0.42, 0.48, 0.42 um, 12 licons | 0.9999 (ss, 5 fF, 50 ps) | 1.104 (tt, 20 fF, 50 ps) |

The second clone passed its capacitance-only row, and the figure in the table is that of the same layout in the signoff run of the .ci/run on a clean clone of commit 0684af1, which keeps the tighter shape. With rc the tighter shape loses more of its lead (its ratio rises by 0.104 against 0.073), as its fewer licons would lead one to expect, but it stays the faster.

The build prints each contact that gives up licons and what took each empty row, and writes every contact's count to build/CELL/summary.toml (`licons`, `licons_short` and `contacts`, for example `"c2 nfet VGND 1 of 2"`). In re_oai21_1, VGND's contact on slot 2 gives its row 2 to na, which must pass it on the way from slot 1 to slot 3. `make licons` counts the licons over diffusion in every cell's GDS with KLayout, holds each count against the build's, and gives the kit peer's count of the same kind.

The pfet rows keep 0.10 um under the strip's top, so that li1 0.08 um past the top licon keeps li.3 from the VPWR rail. A pfet strip of 0.59 to 0.645 um or of 0.93 to 0.985 um would hold one licon more with its rows 0.06 um higher, so at those widths a contact holds one licon fewer than licon.1, licon.2 and licon.5a allow. signoff/pending lists this, and `place::tests::contact_rows_hold_what_the_licon_rules_allow` tells the widths.

## Example

`make library` leaves a picture of each cell's routing in build/CELL/route.txt, top row first, with one letter a net and a bracket on each licon; a pad shows as its net's letter on its anchor square. In the .ci/run on a clean clone of commit 0684af1, `make library` built re_oai21_1 in the order B1, A2, A1. Its B1 pfet is 0.70 um and A2's 1.00 um, so slot 1 steps and its least pitch is 0.475 um; slot 2 holds VGND's contact in the nfet strip and its least pitch is 0.42 um. With tight ends, 0.47 + 0.475 + 0.42 + 0.47 = 1.835 um, which fits four sites (1.84 um), and the first shape tried at four sites routed:

- B1's pad is raised over c0 (c on row 4): its licon stands 0.235 um under the 0.70 um pfet, and psdm steps round it.
- A2's pad sits on its line (b on g2), 0.475 um from B1's line and 0.42 um from A1's.
- A1's pad is jogged 0.21 um outward over c3 (a on row 3), which keeps poly.2 to A2's pad.
- Y leaves its nfet contact on c0, runs along the channel row under B1's raised pad to column x1, 0.34 um left of A2's line, and rises there to its pfet contact on c1, as Y does in the kit's o21ai_1.
- na is strapped along row 2 from c1 to c3 over the VGND contact on c2.
- The pfet contacts hold two licons each, rows 5 and 6. c0 and c1 stand on or beside B1's 0.70 um pfet, which holds no more, and the tight end at c3 keeps licon.5c in y, which row 4 (0.05 um above the strip's bottom) misses. The tight end contacts of the nfet strip hold row 2 alone for the same reason. na's strap takes row 2 of c2, so VGND keeps row 1 there, and na's contact on c1 keeps row 2 alone. That makes 10 licons, two short of full stacks, against o21ai_1's 11.

```
         L  c0  g1  x1  c1  g2  c2  g3  c3   R
 2720    e   e   e   e   e   e   e   e   e   e      a = A1, b = A2, c = B1
 2300    .  [E   .   .  [F   .   .   .  [E   .      d = VGND, e = VPWR
 1960    .  [E   .   .  [F   .   .   .  [E   .      f = Y, g = na
 1620    .   c   .   f   f   .   .   .   .   .
 1040    .   f   f   f   .   b   .   .   a   .
  700    .  [F   .   .  [G   g   g   g  [G   .
  360    .   .   .   .   .   .  [D   .   .   .
    0    d   d   d   d   d   d   d   d   d   d
```

## Broken strips

Some functions have no order that walks both rows without a break. tests/cases/case_oai222.cdl is one, and its comment shows why. Where either row breaks at slot k, the slot is split into two contact columns. Slot k stands 0.21 um right of gate k, and a second column, split k, stands 0.21 um left of gate k+1. The broken row's diffusion ends 0.125 um past the contact on slot k with tight contacts (licon.5a in x, licon.5c in y) or 0.145 um with wide ones, and starts again as far before split k. That leaves 0.27 um between the two ends, which is difftap.3, and at least 0.26 um of diffusion beyond each gate, more than the 0.25 um of poly.7, so a broken slot is 0.94 um (0.98 um) from gate to gate. The other row runs on through the slot.

In the broken row, slot k carries the left region's net and split k the right region's net, and each is a terminal of its own. In the unbroken row the slot's one net may take its contact on either column. A net on more than one region needs li1, as it does without a break, so the two sides of a break are joined by li1 wherever they carry one net. A split slot is never widened, because its polysilicon pads are already 0.67 um or more apart. Note that li1 cannot cross the channel there either, because each contact column stands 0.21 um from a gate's pad.

Orders come from the solver with the fewest breaks first and then the fewest output regions. At most four orders are laid out, so where the orders with the fewest breaks do not route, the next ones in rank carry more breaks. Where the form is the kit peer's stack order, the peer's own gate order is laid out after them as a fifth order, with the flips and breaks that the solver finds best for those gates. `make peer-orders` reads each peer's gate order and stack signature from the kit's GDS, in our net names, into cells/peer_orders.toml, which is committed. The fifth order is tried up to the best order's site count and kept only if it routes in fewer sites, because it often carries a break more.

For example, at commit 591acd6, with the fixed 0.48 um pitch that came before this placement, `make breaks` built case_oai222 in the order A2, A1, B1, B2, C2, C1. The nfet strip breaks at slot 3, with n2 on the left and n1 on the right, and the pfet strip runs on through the split slot, where pb needs no contact because it has only that one region. In route.txt the split column is headed s3. n1 runs along row 1 from slot 0 to split 3, under the contacts of Y and n2, and n2 joins its three regions along row 2.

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

Two library cells carry breaks because the sizing loop chose the peer's stack order for speed (doc/sizing.md). re_aoi221_1 puts C1 next to Y in the pull-up, and the break after B2 splits the third slot into two contact columns. re_mux2i_1 keeps a data pfet next to Y in both branches, with two breaks. Both fit their peers' site counts only because pads may jog into the split slots, as the next section shows.

## Pads beside split slots

A split slot is 0.94 um wide or more, and its two contact columns stand 0.21 um inside the gate lines, so the middle of the slot holds no diffusion contact. A gate next to a split slot may move its pad into that room by one of three jogs, each for a need of its own:

| Jog into the split slot | What it clears | Anchor of the pad's li1 |
|---|---|---|
| 0.06 um | poly.2 to a neighbour's pad on its line 0.42 um away on the other side | the gate column |
| 0.13 um | li.3 to li1 that crosses the channel in the middle of the slot on the other side, at the 0.42 um contact pitch | the split slot's near contact column, with the pad's li1 drawn on over it |
| 0.21 um | as 0.13 um, and the pad stands over the near contact column | the split slot's near contact column |

A pad 0.27 um wide that jogs more than 0.21 um would leave its 0.15 um gate line, and place::Placement::pad_refused gives that reason, or poly.2 to another gate line or pad, for a pad that is not offered. The 0.13 um jog is li.3 less half the contact pitch: two li1 widths of 0.17 um centred 0.34 um apart keep li.3, and the crossing stands 0.21 um from the gate line.

So a slot at 0.42 um with a pad on each side may carry a net's li1 across the channel, where before it had to widen to 0.68 um, as long as both pads stand at least 0.13 um off the crossing's side. The site search counts these shapes like any other. Each side of a split slot also takes its own tight or wide contact, and where two shapes fit the same site count the one with signal slots at their least pitch is tried first, then the one whose widened slot holds only supplies.

re_mux2i_1 in its sized order S S A1 A0 S_N fits the 8 sites of mux2i_1 this way. The table gives the built layout from `make size CELL=re_mux2i_1` at commit 53d3f1d, which lays it out from its stored problem, in x from the cell's left edge.

| Gate | Line (um) | Pad (um) | Pad | Slot to its right | Pitch (um) |
|---|---|---|---|---|---|
| S (inverter) | 0.47 | 1.10, strap over both S lines | jogged 0.21 um into split slot 2 | VGND and VPWR | 0.42 |
| S | 0.89 | | | split slot 2, pfet pb left and pa right | 0.94 |
| A1 | 1.83 | 1.62 | jogged 0.21 um into split slot 2 | Y in both strips | 0.42 |
| A0 | 2.25 | 2.46 | jogged 0.21 um into split slot 4 | split slot 4, pfet pb left and pa right | 0.94 |
| S_N | 3.19 | 3.06 | jogged 0.13 um into split slot 4 | VGND and VPWR at the right end | |

Y's li1 crosses the channel in column c3 at 2.04 um, 0.42 um from both A1's and A0's pads, so Y's slot keeps the contact pitch. In the order the cell had before (S S_N A0 A1 S, 10 sites), Y's slot was 0.68 um because A0's and A1's pads stood on their lines beside it. The sizing report gives the change in Y's wiring capacitance and diffusion.

```
         L  c0  g1  c1  g2  c2  s2  g3  c3  g4  c4  s4  g5  c5   R
 2720    f   f   f   f   f   f   f   f   f   f   f   f   f   f   f      a = A0, b = A1, c = S
 2300    .  [D   .  [F   .  [I   i   i   i   i  [I  [H   .  [F   .      d = S_N, e = VGND, f = VPWR
 1960    .  [D   .  [F   .  [I  [H   h   h   h   h  [H   .  [F   .      g = Y, h = pa, i = pb
 1620    .   d   .  [F   .   .   .   .  [G   .   .   .   .   .   .
 1040    .   d   .   .   .   c   b   .   g   .   a   d   .   .   .
  700    .  [D   d   d   d   d   d   .  [G   .   .   d   .  [E   .
  360    .   .   .  [E   .   .   d   d   d   d   d   d   .   e   .
    0    e   e   e   e   e   e   e   e   e   e   e   e   e   e   e
```

S's pad joins column c2, A1's joins s2 and A0's joins c4, the near contact columns of their split slots. S_N's pad, jogged 0.13 um, joins s4, and its li1 runs on 0.08 um over s4's square. A pad li1 that stopped at its own width would meet that square at two inside corners only 0.158 um apart, under li.1, and signoff's DRC found exactly that in the .ci/run on a clean clone of commit 406fc24. pa and pb each have a region on both sides of the two breaks and are joined along pfet rows 5 and 6, which is why pa carries 0.37 fF of wiring against 0.03 fF in mux2i_1, whose pa is one region (the node table of re_mux2i_1's sizing report from the same run).

The kit's own order, A0 A1 S_N S and then the inverter's S behind a third break, is laid out too, as the fifth order, and did not route at 8 sites in the same run. In its 8-site shapes na and nb must pass each other in the nfet strip, and our nfet contact rows at 0.36 and 0.70 um make their li.5 tabs clash, while mux2i_1 in the kit's GDS runs the passing li1 at 0.255 to 0.425 um under contacts near 0.76 um. Contact rows fixed at 0.36 and 0.70 um are a known limit of the placement, and the kit's a21oi_1 meets the same limit (next section).

## Cells wider than their peers

Three of the remaining cells are one site wider than their peers with no break at all: re_aoi21_1 (5 sites against a21oi_1's 4), re_oai22_1 (6 against o22ai_1's 5) and re_oai21_2 (8 against o21ai_2's 7). In each, Y must cross the channel next to an outer gate whose pad stands beside the crossing, and no shape at the peer's count routed. In re_oai22_1 Y crosses in a 0.68 um slot between B1's pad, jogged over the end contact, and B2's pad on its line, and in re_oai21_2 Y runs round the right end beside B1's strapped pad. For re_aoi21_1 we took z3's unsat core of one four-site problem, with a trial crossing column 0.34 um from the inner pad (which restick does not offer). The core pointed at the VGND contact at the tight end: a tight end keeps only row 2 of the nfet strip (licon.5c in y), and Y's crossing beside it and B1's pad above it leave that contact no li.5 on either side. The kit's a21oi_1 takes the same contact at 0.38 um, which our rows at 0.36 and 0.70 um do not offer. The other two cells have not been taken apart this way. All three keep their stretch area rows printed, and each misses its delay row by 0.6 to 2.2% at the wider count (the spec check of the .ci/run at commit 85533a6, and doc/sizing.md).

## A net that is both a diffusion net and a gate

In re_mux2i_1 the select inverter's output S_N is a diffusion net and the gate of a column: the middle column in the order S, A0, S_N, A1, S that the cell had before sizing, and the last in the sized order S, S, A1, A0, S_N. The router needs nothing special for it: S_N's polysilicon contact is one more terminal of the net, beside its two diffusion contacts, and the distance that falls along the net reaches all three. The same holds for a signal that owns two columns, as S does here; its two polysilicon contacts are joined by li1 like any two terminals of one net.

At commit f759b00, with the fixed 0.48 um pitch that came before this placement, `make library` built re_mux2i_1 in the order S, A0, S_N, A1, S, in the kit peer's eight sites, with slots 2, 3 and 4 widened to 0.68 um. S_N joins the nfet contact at slot 0 to its gate in column g3 along row 2, and passes under Y's nfet contact at slot 3 along row 1 to reach the pfet contact at slot 5 through column R. Y crosses the channel in the widened slot 3. S joins its two gates over the pfet strip along row 6, above Y's pfet contact. The second review of the plan (case C3 in doc/design_review.rst) expected no room for S_N to pass Y on a grid of li1 tracks; on rows that follow the contacts, the lower nfet row gives it that room.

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
