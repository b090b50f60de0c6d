Rule table
==========

rules/sky130_rules.tsv holds the sky130 rules that the twinsite cells are drawn and judged by, one row per rule, with the kit's value and the value of the relaxed set that the yield-first cells use. The layout reads it through ``contact::rule`` in layout/lib/contact.tcl, both for contact arrays and for the frame's row positions (``frame::rows``). Mode ``min`` takes the kit value, and modes ``relaxed`` and ``redundant`` take the relaxed value. A cell script may widen a contact's enclosure per axis with ``-enc``, and the procedure refuses a value below the type's base enclosure rule (licon.5a, licon.8 or m1.4) at the mode's value. The relaxed deck checks/relaxed.py reads the same table and judges every row whose relaxed value exceeds the kit value, on each relaxed cell alone and abutted with itself.

The file is tab-separated with one header line. Columns are found by their header names, and every value is a whole number of nm on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - rule
     - name of the rule in the sky130 design rules, by which contact.tcl looks it up
   * - layers
     - one or two names from the layer vocabulary below, separated by a space
   * - kind
     - width, spacing, enclosure, enclosure_adjacent or extension
   * - kit_nm
     - the kit's value, from the sky130A Magic technology file (drc section), cross-read in the sky130A KLayout DRC deck (sky130A_mr)
   * - reference_nm
     - the value that the reference PCells use for this rule, empty where they use none. Where the two reference documents give different figures, the smaller one is given.
   * - relaxed_nm
     - the value of the relaxed set, equal to kit_nm for a rule without margin
   * - magic
     - the rule's name as the Magic technology file's DRC message prints it, ``-`` where Magic has no such rule
   * - klayout
     - the output name in sky130A_mr that checks the value, ``-`` where the deck has none

.. list-table::
   :header-rows: 1

   * - kind
     - layers
     - meaning
   * - width
     - A
     - every A shape is at least the value wide. An exact size (licon.1, ct.1) is written as a width.
   * - spacing
     - A, or A B
     - A to A, or A to B. Shapes of A and B that overlap are no spacing.
   * - enclosure
     - A B
     - A is enclosed by B by the value on every side
   * - enclosure_adjacent
     - A B
     - A is enclosed by B by the value on both sides in x or on both sides in y (the sky130 "one of two adjacent sides", Magic's directional surround)
   * - extension
     - A B
     - A extends past each edge of B that does not lie on an edge of A (poly past gate is the end cap, diff past gate the source and drain)

.. list-table::
   :header-rows: 1

   * - layer
     - shapes
   * - diff, tap, poly, licon, li1, mcon, met1, nwell, nsdm, psdm, hvtp, npc
     - the drawn layer
   * - gate
     - poly and diff
   * - difflicon
     - licon over diff
   * - taplicon
     - licon over tap
   * - polylicon
     - licon over poly, outside diff
   * - ndiff, pdiff
     - diff and nsdm, diff and psdm
   * - ntap, ptap
     - tap and nsdm, tap and psdm

Relaxed set
-----------

The relaxed set adds a margin to the cut spacings, to the enclosures of cuts, and to the spacings at which neighbouring nets can bridge. Every margin is at least 10 nm, so that a shape drawn 5 nm under the relaxed value still meets the kit's rule. The relaxed deck's unit cases rely on this. Cut sizes (licon.1, ct.1) are exact and get no margin. Widths, implant and well rules get none either, because the study concerns contacts and spacing.

.. list-table::
   :header-rows: 1

   * - rule
     - kit (nm)
     - relaxed (nm)
     - margin (nm)
     - reason
   * - licon.2
     - 170
     - 190
     - 20
     - A cut pair at minimum spacing is where the cut etch merges or one cut goes missing, and the study's claim is about redundant cuts.
   * - ct.2
     - 190
     - 210
     - 20
     - as licon.2
   * - licon.5a
     - 40
     - 50
     - 10
     - keeps the cut whole under overlay error between the cut and its conductor
   * - licon.5c
     - 60
     - 70
     - 10
     - as licon.5a
   * - licon.7
     - 120
     - 130
     - 10
     - as licon.5a
   * - licon.5a.tap
     - none
     - 50
     - 50
     - licon.5a held for tap cuts too (see Magic and KLayout decks)
   * - licon.8
     - 50
     - 60
     - 10
     - as licon.5a
   * - licon.8a
     - 80
     - 90
     - 10
     - as licon.5a
   * - m1.4
     - 30
     - 40
     - 10
     - as licon.5a
   * - m1.5
     - 60
     - 70
     - 10
     - as licon.5a
   * - li.5
     - 80
     - 90
     - 10
     - as licon.5a
   * - li.3
     - 170
     - 180
     - 10
     - against bridging between neighbouring nets
   * - m1.2
     - 140
     - 150
     - 10
     - as li.3
   * - poly.2
     - 210
     - 220
     - 10
     - as li.3
   * - licon.11
     - 55
     - 65
     - 10
     - keeps the diffusion cut off the gate edge under overlay
   * - licon.11sc
     - 50
     - 65
     - 15
     - the relaxed set keeps licon.11's 65 nm from every gate, inside areaid.sc or not
   * - licon.14
     - 190
     - 200
     - 10
     - keeps the gate cut off the diffusion
   * - licon.9
     - 110
     - 120
     - 10
     - keeps the gate cut off the p implant

licon.14 and licon.9 set the gap between n and p diffusion, which must hold one gate cut: 200 + 170 (licon.1) + 120 + 125 (psd.5a) = 615 nm, against 595 nm at kit values. The frame holds exactly 0.615 um.

The relaxed deck also holds every li1, met1 and poly shape apart from the rails at least half of its layer's spacing rule (li.3, m1.2, poly.2) from each of the cell's four sides. A shape on a side merges with its mirror in an abutted pair and leaves no spacing to measure, so the clearance is measured to the side and reported doubled, as the spacing to the mirror. A rail is met1 or li1 that fills the whole height of a rail band, which is 0.48 um of met1 or 0.17 um of li1 centred on the bottom, middle or top of the cell. The VPWR li1 pieces are rails by this reading, and a shape joined to the bottom or top rail is not judged against that side. A layer without a spacing row that has a margin is not judged at the sides, and the deck prints which layers were.

Magic and KLayout decks
-----------------------

The kit values come from the sky130A Magic technology file, drc section. The sky130A KLayout DRC deck (sky130A_mr) agrees on every value that it checks, but checks several rules in another form or not at all.

.. list-table::
   :header-rows: 1

   * - rule
     - sky130A Magic technology file, drc section
     - sky130A KLayout DRC deck (sky130A_mr)
   * - licon.1
     - licon.1, minimum width 0.17 um of each contact type
     - licon.1 requires a rectangle, licon.3 checks the minimum width of 0.17 um
   * - ct.1
     - mcon.1, minimum width 0.17 um
     - ct.1_a minimum width, ct.1_b maximum length, both 0.17 um
   * - m1.4
     - met1.4, surround 0.03 um
     - 791_m1.4 checks the 0.03 um enclosure, and m1.4 flags only mcon outside met1
   * - licon.9
     - licon.9 + psdm.5a, poly contact to p diffusion 0.235 um
     - none
   * - licon.11
     - 0.055 um to nfet, pfet and pfethvt gates, 0.05 um to the standard-cell FET types (scnfet, scpfet, scpfethvt)
     - none
   * - licon.5a, licon.5c, licon.7, licon.8, licon.8a, licon.14, poly.4, poly.7, poly.8, difftap.8, difftap.9, difftap.10, difftap.11
     - checked under the names in the magic column
     - none (the output named licon.5 checks a licon over both poly and diff)
   * - nsd.5a, psd.5a, nsd.5b, psd.5b
     - no enclosure check. The GDS output grows each implant 0.125 um round its diff and tap, and the messages of these names check butted junctions.
     - none
   * - hvtp.3
     - no check. The GDS output grows hvtp 0.18 um round every pfethvt gate.
     - none
   * - difftap.1
     - diff/tap.1, 0.15 um for diff and tap
     - difftap.1_a for diff and difftap.1_c for tap (difftap.1 checks width across the areaid:ce edge)

The klayout column names the output that checks the value (licon.3, ct.1_a, 791_m1.4, difftap.1_a). Neither deck checks the 0.17 um upper bound of a licon, which holds because Magic writes every cut as a 0.17 um square.

Magic measures licon.9 from the poly cut to the p diffusion and assumes that the psdm edge lies psd.5a outside the diffusion. The frame draws psdm through mask hints at licon.9 from the gate cut, with the p diffusion at least psd.5a inside it, so the drawn form implies Magic's form. The converse does not hold, and neither deck measures the spacing to the psdm as drawn.

For the rules that sky130A_mr lacks, Magic's DRC is the only kit check. The row licon.11sc holds the 0.05 um that Magic applies to the standard-cell FET types inside areaid.sc (see Standard-cell marker). hvtp.3 applies to pfet gates only, and its row names the gate layer because the vocabulary has no layer of p gates. npc.2 is checked by sky130A_mr only. Magic writes npc 0.1 um round every poly cut and bridges npc closer than 0.27 um within a cell, but a kit cell draws npc up to its side, so the row sets how far a twinsite cell's pads stay from its sides (doc/cells.rst, gate placement).

In the drc section of the sky130A Magic technology file, licon.5a applies to diffusion and diode contacts only. A tap contact (nsc, psc) is held to licon.7 alone, 0.12 um of tap on both sides in x or on both sides in y (a directional surround), and to no enclosure on every side. sky130A_mr checks neither rule on a tap. The sky130A KLayout DRC macro (sky130A.lydrc) agrees with Magic. Its licon.5 measures the 0.04 um enclosure by diff only, and its licon.7 asks for 0.12 um of tap on one of two opposite edges.

The twinsite cells hold a tap contact to licon.5a as well as licon.7, so that a tap cut has the same margin on every side as a diffusion cut. ``contact::cuts`` refuses an nsc or psc ``-enc`` below licon.5a at the mode's value, as it does for ndc and pdc. The licon.5a row names difflicon, so the table has a row of its own for taps, licon.5a.tap, with no kit value and the relaxed 0.05 um, and the relaxed deck judges tap cuts against it. No deck of the kit checks this margin. The tap cell twinsite__tapvpwrvgnd_2 has room for it. Its tap diffusion is 0.65 um wide and holds two cuts side by side at the relaxed licon.2 with 0.06 um on each side, over the relaxed licon.5a of 0.05 um, and the cuts take the relaxed licon.7 of 0.13 um in y.

Standard-cell marker
--------------------

Every cell carries the standard-cell marker areaid.sc (81/4) over its outline, as every kit cell does. frame::build writes it through the mask hint MASKHINTS_STDCELL, so the tap and the diode, which have no transistor, carry it too. When a GDS is read back, Magic takes every FET inside the marker as a standard-cell type (scnfet, scpfethvt), which extracts to the same sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt at the widths drawn here (the special FET models apply only under 0.42 um).

.. list-table::
   :header-rows: 1

   * - deck
     - rule
     - outside areaid.sc (um)
     - inside areaid.sc (um)
   * - sky130A Magic technology file, drc section
     - licon.11, diffusion contact to gate
     - 0.055
     - 0.05
   * - sky130A KLayout DRC macro (sky130A.lydrc)
     - licon.11 and licon.11a, licon on diff or tap to gate
     - 0.055
     - 0.05
   * - sky130A KLayout DRC macro (sky130A.lydrc)
     - difftap.2, gate width
     - 0.42
     - 0.36

sky130A_mr defines the marker and uses it in no rule. No other rule of the Magic technology file takes a value of its own for the standard-cell types. So the marker can only make the kit's checks more lenient, and signoff's drc and lvs passed on every cell with it as without it.

The relaxed set takes its own values whether or not the marker is there. licon.11 and licon.11sc both hold 65 nm in the relaxed column, and the relaxed deck, which forms gates from poly and diffusion alone, judges both against every gate. The cells are drawn with licon.11 at 65 nm, as before. The cut counter measures room for a second diffusion cut from gates inside areaid.sc by licon.11sc, so its relaxed room is as it was and its kit room takes the kit's 0.05 um, which is what the kit's cells are measured by too. The drawn layers other than the marker are unchanged.

Reference PCells
----------------

The reference PCells are described in Source code for sky130.pcells.diodes and Source code for sky130.pcells.guard_ring. Both draw their cuts through contact_array, imported from sky130.pcells.contact, whose source is not among the reference documents. The figures below assume that it fits as many cuts as floor division allows inside the enclosure it is given and centres them, so that the enclosure drawn is the figure plus half the slack. They are given at zero slack and at the default sizes (diode 0.45 by 0.45 um, guard ring inner area 2.0 by 2.0 um). The guard ring passes no enclosure to contact_array, so its ring cut enclosures depend on a default that the reference documents do not give, and they are not recomputed here.

Several figures equal the kit's value: the licon size and spacing (licon.1, licon.2), the mcon size and spacing (ct.1, ct.2), the implant enclosure of 0.125 um (nsd.5a, psd.5a, and nsd.5b, psd.5b on the outside of the rings), the n-well enclosure of 0.18 um (difftap.10) and the guard ring's default spacing of 0.27 um (difftap.3). The pad trims also land on the kit's values. With the cuts 0.06 um inside the diffusion, the li1 pad (half width + 0.02, half length - 0.06) encloses the licon by 0.08 um at both ends of the long axis (li.5) and both cuts by 0 on the long sides (ct.4 for the mcon). The met1 pad (half width, half length - 0.03) encloses the mcon by 0.06 um at both ends of the long axis (m1.5) and by 0.03 um on the long sides (m1.4).

The figures that differ from the kit are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - rule (um)
     - drawn (um)
     - against the rule
   * - _LICON_ENC 0.06, Source code for sky130.pcells.diodes
     - licon.5a 0.04
     - 0.06 on every side
     - exceeds by 0.02
   * - _RING_SPACING 0.34, diff to the inner ring, Source code for sky130.pcells.diodes
     - difftap.3 0.27
     - 0.34
     - exceeds by 0.07
   * - _RING_SPACING 0.34, n-well to the outer ring of sky130_fd_pr__diode_pd2nw_05v5, Source code for sky130.pcells.diodes
     - difftap.11 0.13
     - 0.34
     - exceeds by 0.21
   * - _RING_WIDTH 0.17, Source code for sky130.pcells.diodes
     - difftap.1 0.15
     - 0.17, the cut fills the ring's width
     - exceeds by 0.02
   * - ring_width 0.34, pwell_guard_ring and nwell_guard_ring, Source code for sky130.pcells.guard_ring
     - difftap.1 0.15
     - 0.34
     - exceeds by 0.19
   * - _RING_LICON_ENC_BASE 0.31 and _RING_LICON_ENC_HORIZ 0.48, Source code for sky130.pcells.diodes
     - licon.7 0.12
     - 0.48 from the ring's outer corner along the ring for both kinds of segment, 0 across
     - exceeds by 0.36
   * - implant_ext 0.125, _guard_ring, Source code for sky130.pcells.guard_ring
     - nsd.5b, psd.5b 0.125, and no implant over diffusion of the opposite type
     - 0.125 outside the ring, but the implant is one filled rectangle over the ring and the whole inner area
     - meets the enclosure, but covers the enclosed devices with the opposite implant (nsdm_psdm_overlap in sky130A_mr)

Around the inner corner of a diode ring the nearest cuts of the two segments are 0.31 um apart in x and in y, 0.438 um in all, against 0.17 um for licon.2.

The diode's _contact_array_eps is described as adding a tolerance against floating-point floor errors, but passes its arguments unchanged. If contact_array floors in floating point, a side that fits a whole number of cuts exactly can lose one: 0.29 um (one cut at 0.06 um enclosure) and 0.63, 0.97, 1.65 and 2.67 um are such sides, where contact.tcl counts in whole nm. contact.tcl never takes a count from a float for this reason.
