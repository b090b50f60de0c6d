Cells
=====

Frame
-----

Every cell spans two sky130_fd_sc_hd rows. The lower row is drawn upright and the upper row is its mirror about y = 2.72 um, so VGND lies on both outer rails and VPWR on the middle one. The frame is drawn by ``frame::build`` in layout/lib/frame.tcl, and the cell script adds devices, wiring and ports. All coordinates are integers in nm on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - feature
     - min (um)
     - relaxed (um)
   * - site
     - ``twinsite``, 0.46 by 5.44, CLASS CORE, SYMMETRY Y (lef/twinsite_site.lef)
     - same
   * - met1 rails
     - 0.48 wide, full width, VGND centred on y = 0 and 5.44, VPWR on y = 2.72
     - same
   * - li1 under VGND
     - full-width strip, y = -0.085 to 0.085 and 5.355 to 5.525
     - same
   * - mcon under VGND
     - x = 0.145 + 0.46 k to 0.315 + 0.46 k, as in sky130_fd_sc_hd
     - same
   * - li1 under VPWR
     - pieces between the crossings, each tied to the rail by mcon on the same x grid
     - same
   * - poly end
     - 0.105 from the rail side
     - 0.110
   * - n diffusion
     - y = 0.235 to 0.885 (lower row)
     - 0.240 to 0.890
   * - gate cut
     - y = 1.075 to 1.245
     - 1.090 to 1.260
   * - p diffusion
     - y = 1.500 to 2.500 (lower row)
     - 1.505 to 2.505
   * - n to p gap
     - 0.615
     - 0.615
   * - n-well
     - y = 1.305 to 4.135, 0.19 past each side
     - same
   * - nsdm
     - y = -0.19 to 1.015 and 4.425 to 5.63, full width
     - same
   * - psdm
     - y = 1.355 to 4.085, full width
     - 1.380 to 4.060
   * - hvtp
     - y = 1.25 to 4.19, full width
     - same
   * - areaid.sc
     - the outline
     - same

``frame::rows`` computes the rows of a rule set from the rule table. Poly ends half of poly.2 from the rail side, and the n diffusion starts poly.8 above that. The gate cut lies licon.14 above the n diffusion, psdm starts licon.9 above the cut, and the p diffusion starts psd.5a above psdm but never less than 0.615 um above the n diffusion. At the relaxed values each step is exactly met, so the gap of 0.615 um holds one row of gate cuts and nothing more (design review R9).

The rail mcon are placed by the frame and never by the contact procedure. A kit cell in the row above or below shares the VGND rail, and its mcon lie on the same 0.46 um grid, so the cuts of both cells coincide. A centred array would leave cuts that merge with the kit's into shapes wider than 0.17 um.

Implants and hvtp are written through Magic's mask hints as full-width rectangles, because the implants that Magic grows from diffusion alone stop short of the cell's sides. The standard-cell marker areaid.sc is written the same way over the outline (doc/rules.rst, Standard-cell marker).

layout/build.tcl writes the GDS and the LEF after the cell script. The LEF is Magic's ``lef write`` with two changes, both made by procedures of frame.tcl. frame::lef_antenna takes a diode's junction out of the gate area of a pin that drives gates too (see twinsite__a22oi_ad_2), and frame::lef_mcon adds every mcon of the cell as an obstruction on the layer mcon of the platform's technology LEF, because the installed Magic (8.3.629) writes no cut layer. Magic stores a cut as tiles, which can split a square where another plane has an edge, so the script joins touching tiles and stops with an error where a cut is not one 0.17 um square. doc/block.rst gives the reason for the cuts. checks/lef_cuts.py, run by ``make checks``, holds every mcon of each built GDS to a rectangle of that layer in the cell's built LEF (which signoff's rebuilt check holds equal to the committed one) and every such rectangle to a cut, and tests/test_lef_cuts.py holds it to cases with one cut left out of the LEF, one 5 nm off, one only in the LEF and the cuts split between a pin and OBS, and to a missing or garbled LEF or GDS.

Poly ends 0.105 um from the top and bottom sides in a min cell, as in the kit, so that poly of a mirrored row beyond the shared rail keeps 0.21 um, and 0.110 um in a relaxed cell. Apart from the rails, li1, met1 and poly keep at least half the spacing of the cell's rule set from each side, so that two abutted cells keep the full spacing. For a min cell that is half the kit's spacing. A relaxed cell must keep half the relaxed spacing (0.09 um for li1). The relaxed deck holds every li1, met1 and poly shape other than the rails to that distance from all four sides, and judges abutted pairs, mirrored ones too.

Gate placement
--------------

The relaxed cells share their drawing patterns through layout/lib/device.tcl, whose positions follow from the rule table, so a change of a relaxed value redraws every cell.

.. list-table::
   :header-rows: 1

   * - procedure
     - draws or returns
   * - ``device::context``
     - the rule table, the frame rows and the contacted pitch of a mode, set in the cell script
   * - ``device::place``
     - the least x of each gate line, left to right, and of its pad, from a list that gives each line's least pitch to the one before in its rows and what it is in each gap (pad, passing line, a line under the pad before it, or absent)
   * - ``device::fit``
     - the sites that a placement needs and the placement centred in them
   * - ``device::line``
     - a gate line through both rows or one, with pfethvt over the p diffusion; a line of one row ends poly.8 past its p diffusion
   * - ``device::pad``
     - a gate pad with two cuts side by side in the gap of a row, and the li1 over it
   * - ``device::between``
     - the x of a diffusion contact centred between two gate lines
   * - ``device::passage``
     - the x of a li1 column that passes between the li1 of two pads in a gap, as near to a given x as the room allows
   * - ``device::crossing``, ``device::crossgap``
     - li1 from the lower row through a gap in the VPWR strip to its mirror, and the gap that ``frame::build`` must keep free
   * - ``device::diode``, ``device::diodewidth``
     - an antenna diode in the substrate part of a row, one cut wide with two cuts stacked, and the li1 over its cuts
   * - ``device::tie``
     - li1 from a diode's li1 to a pad's li1 in the gap of the same row

In each gap, items keep poly.2 from each other, and a pad holds its own line. A pad's left edge lies at least npc.2 plus the 0.1 um that Magic grows npc round a poly cut, less licon.8, from the side (0.31 um). Lines of the lower and of the upper row alone end poly.8 past their p diffusion, 0.17 um apart across VPWR, so where such lines face each other they keep 0.14 um apart in x, which makes poly.2 in the diagonal. A cell script gives the order of its lines, takes the placement, computes the sites that it needs and centres it.

The router reaches a li1 pin through an mcon and a met1 pad of its own, dropped on a track crossing of the pin. In the a22o and a32o cells, twinsite__a22oi_4 and twinsite__a32oi_2 no met1 of the cell lies over an input pad other than its own pin's. twinsite__a22oi_2 does not keep to this: its Y met1 strap (x = 0.875 to 1.175 um) crosses the B2 pad in the lower gap and the B1 pad in the upper one, and with a via pad of the router's size the nearest track crossings of B1 and B2 come within 0.04 um of the strap, under m1.2. The router still reached both pins in the block (signoff routed passes), from crossings off the pads' middle, but the cell gives it less room than the others. A first drawing of the a22o cells ran Z and na over the A pads on met1, and the block's global route stopped with "No access point" for those pins.

twinsite__a22oi_min_2
---------------------

The control of the study, Y = !((A1 & A2) | (B1 & B2)), drawn at the kit's minimum rules with the reference contact fill. Each row is one a22oi with the kit's device sizes (nfet_01v8 0.65/0.15 um, pfet_01v8_hvt 1.0/0.15 um), so the two rows together carry the eight nfets and eight pfets of sky130_fd_sc_hd__a22oi_2. Internal stack nodes are separate in each row.

The four gates run as one poly line each through both rows, in the order B2, B1, A1, A2 at x = 0.43, 0.86, 1.29 and 1.72 um. A contacted pitch of 0.43 um leaves no room for two gate pads side by side, so B2 and A1 are contacted in the lower n to p gap and B1 and A2 in the upper one.

.. list-table::
   :header-rows: 1

   * - node
     - n diffusion
     - p diffusion
     - wiring
   * - VGND
     - both ends, two cuts each
     -
     - li1 to the outer rail strip
   * - Y
     - middle, two cuts
     - between B2 and B1, two cuts
     - met1 joins n and p in each row, li1 crosses under VPWR at x = 0.555 to 0.885
   * - VPWR
     -
     - between A1 and A2, two cuts
     - li1 up to the rail piece
   * - p stack node
     -
     - both ends and the middle, one cut each
     - li1 strap at the bottom of the p diffusion

The p stack node is tied on li1 below the Y and VPWR contacts, so Y cannot reach its n diffusion on li1 in the same row. It does so on met1, which is part of the Y pin in the LEF.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 1.61, 1.19
   * - A2
     - li1
     - 2.07, 4.25
   * - B1
     - li1
     - 0.69, 4.25
   * - B2
     - li1
     - 0.23, 1.19
   * - Y
     - li1 and met1
     - 1.15, 0.51
   * - VGND, VPWR
     - met1 rails
     -

The cell is 5 sites wide, 2.30 by 5.44 um or 12.512 um2 (figure ``twinsite__a22oi_min_2.area_um2`` of ``signoff run signoff/twinsite.toml``), the same as the kit's a22oi_2.

twinsite__a22oi_2
-----------------

The first cell of the study proper. It has the function, devices and row structure of the control, Y = !((A1 & A2) | (B1 & B2)) with one kit finger of each device in each row, and is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

All four gate lines run through both rows, so each gap holds two pads and the two lines that pass it. Across one gap the chain is a pad at its least distance from the side, a line, a pad, and a line whose diffusion ends with its end contact and half of difftap.3 from the other side: 0.31 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.22 + 0.15 + 0.305 + 0.135 = 3.01 um. Six sites give 2.76 um, so the cell is 7 sites wide, one more than the architecture expected. At the kit's values of licon.2 and poly.2 the chain would still need 2.94 um.

``device::place`` puts the gates in the order B2, B1, A1, A2 with left edges at x = 0.545, 1.285, 1.785 and 2.525 um, after centring the chain in the 7 sites. B2 and A1 are padded in the lower gap, B1 and A2 in the upper one. The pitches of 0.74, 0.50 and 0.74 um follow from the pads, where the contacted diffusion pitch alone would allow 0.45 um.

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion ends, two each
     - li1 down to the rail strip
   * - Y
     - n diffusion middle, two; p diffusion between B2 and B1, two
     - met1 joins n and p through two mcon at each end, li1 crosses under VPWR at x = 1.175 to 1.345
   * - VPWR
     - p diffusion between A1 and A2, two
     - li1 up to the rail piece
   * - p stack node
     - p diffusion ends and middle, two each, stacked
     - li1 strap along the bottom of the p diffusion
   * - A1, A2, B1, B2
     - two in the gate pad
     - li1 pin over the pad

As in the control, the p stack node is tied on li1 below the Y and VPWR contacts, so Y reaches its n diffusion on met1. Y and VPWR have their cuts above the strap, one relaxed li1 spacing clear of it, and the Y li1 above the strap is wide enough to carry the two mcon of the met1 join. Every x of the wiring follows from the gate lines and the rule table: the contacts are centred between their gates (``device::between``), the Y li1 keeps li.3 from the p node columns, and the crossing takes the right end of it.

The poly cuts get nitride poly cut (npc) from Magic, 0.10 um round each cut. Kit cells draw npc up to their sides at the height of the lower gap, so a twinsite cell's npc must keep npc.2 (0.27 um) from its side, and a pad's left edge therefore lies at least 0.31 um from the side (``device::padside``). A first drawing with a pad 0.25 um from the left side failed signoff abutment on npc.2 beside sky130_fd_sc_hd__a22oi_2 and __nand2_1.

Apart from the rails and the VPWR pieces, li1 keeps 0.22 um, poly 0.415 um, met1 0.68 um, diffusion 0.24 um and npc 0.375 um from the sides, above half the relaxed spacing and half of difftap.3.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.07, 1.19
   * - A2
     - li1
     - 2.53, 4.25
   * - B1
     - li1
     - 1.15, 4.25
   * - B2
     - li1
     - 0.69, 1.19
   * - Y
     - li1 and met1
     - 1.15, 0.51
   * - VGND, VPWR
     - met1 rails
     -

The cell is 3.22 by 5.44 um, 17.517 um2 (figure ``twinsite__a22oi_2.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.40 times the kit's sky130_fd_sc_hd__a22oi_2 (12.51 um2) and the control twinsite__a22oi_min_2 (12.512 um2).

twinsite__a32oi_2
-----------------

The first three-input variant, Y = !((A1 & A2 & A3) | (B1 & B2)), with the device sizes of sky130_fd_sc_hd__a32oi_2: ten nfet_01v8 of 0.65/0.15 um and ten pfet_01v8_hvt of 1.0/0.15 um, one kit finger of each device in each row. The pull-down has the kit's two stacks, Y - A1 - A2 - A3 - VGND and Y - B1 - B2 - VGND. In the pull-up the three A pfets lie in parallel from VPWR to the p node and the two B pfets in parallel from the p node to Y, as in twinsite__a22oi_2. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

Five gate lines run through both rows in the order B2, B1, A1, A2, A3, with left edges at x = 0.635, 1.375, 1.875, 2.615 and 3.115 um after centring in the sites. The pitches are 0.74, 0.50, 0.74 and 0.50 um.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower and upper
     - VGND, B2, n, B1, Y, A1, n, A2, n, A3, VGND
     - p, B2, Y, B1, p, A1, VPWR, A2, p, A3, VPWR

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - B2 0.505 to 1.155, A1 1.745 to 2.395, A3 2.985 to 3.635
     - B1, A2
   * - upper
     - B1 1.005 to 1.655, A2 2.245 to 2.895
     - B2, A1, A3

Five pads of 0.65 um share the two gaps, so one gap holds three of them, and that gap sets the width. From the left side the lower gap holds the B2 pad at its least distance from the side, the B1 line, the A1 pad, the A2 line and the A3 pad at its least distance from the right side, with poly.2 between each pad and line: 0.31 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.31 = 3.75 um. Eight sites give 3.68 um, so the cell is 9 sites wide. The upper gap and the diffusion need less. The diffusion holds half of difftap.3 and an end contact at each end and five lines at the contacted pitch: 0.135 + 0.305 + 4 x 0.45 + 0.15 + 0.305 + 0.135 = 2.83 um.

Every terminal of the p diffusion is contacted, so every pitch is at least the contacted pitch of 0.45 um in any order of the lines, and the width depends only on which gap holds each pad. Of the 32 assignments of the five pads to the two gaps, sized with ``device::place`` at the relaxed values, the drawn one and the one with the gaps swapped (the drawn cell upside down) need 3.75 um and the others 3.90 to 4.83 um, so none fits 8 sites. At the kit's values of licon.2, licon.8 and poly.2 the drawn chain would be 0.32 + 3 x 0.61 + 4 x 0.21 + 2 x 0.15 + 0.32 = 3.61 um and fit 8 sites, so the relaxed margins cost this cell one site.

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion ends, two each
     - li1 down to the rail strip
   * - Y
     - n diffusion between B1 and A1, two; p diffusion between B2 and B1, two
     - met1 joins n and p through two mcon at each end, li1 crosses under VPWR at x = 1.265 to 1.435
   * - VPWR
     - p diffusion between A1 and A2, two; right end of the p diffusion, two, stacked
     - li1 up to the rail piece
   * - p stack node
     - p diffusion left end, between B1 and A1 and between A2 and A3, two each, stacked
     - li1 strap along the bottom of the p diffusion
   * - A1, A2, A3, B1, B2
     - two in the gate pad
     - li1 pin over the pad

The wiring is that of twinsite__a22oi_2 with one more p node and one more VPWR terminal. The stack nodes of the n diffusion (between B2 and B1, A1 and A2, A2 and A3) have no contact. The p strap runs from the left end to the p contact between A2 and A3 (x = 0.31 to 3.115 um), and the VPWR terminal beyond A3 lies past its end, so its two cuts are spread over the height of the p diffusion and its li1 column (x = 3.33 to 3.50 um) runs straight up to the rail piece, 0.215 um clear of the strap.

The stack nodes are separate nets in each row, as in twinsite__a22oi_2, so the n nodes and the p node stay within their row and only Y crosses under VPWR. It crosses at the right end of its li1 over the p strap, li.3 left of the p node column between B1 and A1. The crossing splits the li1 under VPWR into a piece from x = 0 to 1.085 um with two rail mcon and one from 1.615 to 4.14 um with five.

Y joins its n and p contacts of each row on met1 through met1 pads over two mcon at each end (x = 0.77 to 1.46 um, y = 0.44 to 0.69 and 2.08 to 2.33 um in the lower row). In twinsite__a22oi_2 one strap at the same x in both rows climbs over the B2 pad in the lower gap and the B1 pad in the upper one. Here each row climbs through its own gap beside the pads of that gap: the lower row at x = 1.185 to 1.485 um, between the B2 and A1 pads over the B1 line, and the upper row at x = 0.675 to 0.975 um, left of the B1 pad over the B2 line. No met1 of the cell lies over an input pad.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.07 at y = 1.19
   * - A2
     - li1
     - 2.53 at y = 4.25
   * - A3
     - li1
     - 2.99 and 3.45 at y = 1.19
   * - B1
     - li1
     - 1.61 at y = 4.25
   * - B2
     - li1
     - 0.69 at y = 1.19
   * - Y
     - li1 and met1
     - 1.15 and 1.61 at y = 0.51 and 4.93
   * - VGND, VPWR
     - met1 rails
     -

The crossings listed for the inputs are those at which a via of the router's size (L1M1_PR, met1 0.29 by 0.23 um in either direction) keeps m1.2 from the cell's other met1. Such a via keeps 0.35 um (B1, B2), 0.44 um (A1) and 0.805 um (A2, A3) from the nearest met1 of the cell. The B2 and B1 pins also cover x = 1.15 um, where the climbs leave no room for the via.

Apart from the rails and the VPWR pieces, li1 keeps 0.31 um, poly 0.505 um, met1 0.675 um, diffusion 0.33 um and npc 0.465 um from the sides. The cut counter of ``make checks`` finds 31 nodes, each with two cuts or more: 18 diffusion contacts, five gate pads and eight li1 to met1 nodes (the two VGND strips, the two VPWR pieces and the four Y pads). The kit's sky130_fd_sc_hd__a32oi_2, counted in the same run, has 31 nodes, of which 20 have two cuts or more.

The cell is 9 sites, 4.14 by 5.44 um or 22.522 um2 (figure ``twinsite__a32oi_2.area_um2`` of ``signoff run signoff/twinsite.toml --only drc,lvs,lef,abutment,original,pex``), 1.38 times the kit's sky130_fd_sc_hd__a32oi_2 (5.98 by 2.72 um, 16.27 um2) and 1.29 times twinsite__a22oi_2 (17.517 um2).

twinsite__a22oi_4
-----------------

The drive-4 form of twinsite__a22oi_2, Y = !((A1 & A2) | (B1 & B2)), with the device sizes of sky130_fd_sc_hd__a22oi_4: sixteen nfet_01v8 of 0.65/0.15 um and sixteen pfet_01v8_hvt of 1.0/0.15 um, four fingers per logical device. Each row carries two fingers of each device at the kit's width. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

Each row is the row of twinsite__a22oi_2 followed by its mirror image, and the two halves share the VGND contact between the A2 lines. Eight gate lines run through both rows in the order B2, B1, A1, A2, A2, A1, B1, B2, with left edges at x = 0.48, 1.22, 1.72, 2.46, 2.91, 3.36, 4.15 and 4.60 um after centring in the sites.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower and upper
     - VGND, B2, n, B1, Y, A1, n, A2, VGND, A2, n, A1, Y, B1, n, B2, VGND
     - p, B2, Y, B1, p, A1, VPWR, A2, p, A2, VPWR, A1, p, B1, Y, B2, p

The n stack nodes are separate nets in each row and half. The p stack node is one net in each row, as in twinsite__a22oi_2.

Each gap holds one li1 track at the height of the pads, so two pads can be joined in a gap only if no pad of another input lies between them. The two A2 lines are bridged by one pad in the upper gap, which ``device::place`` widens under the second line. The A1 pads lie in the lower gap and are joined there on li1 across the A2 lines, which pass that gap. The B1 pads in the upper gap and the B2 pads in the lower gap are the outer pairs, so each pair is joined on met1 through two mcon on each pad and a bar along the outer VGND rail (y = 0.39 to 0.625 um for B2, and the mirror for B1).

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - B2 0.35 to 1.00, A1 1.59 to 2.24, A1 3.28 to 3.93, B2 4.52 to 5.17
     - B1, A2, A2, B1
   * - upper
     - B1 0.85 to 1.50, A2 2.41 to 3.06, B1 3.73 to 4.38
     - B2, A1, A1, B2

The arrangements below were sized with ``device::place`` at the relaxed values, in the line order above. Widths are the chain that the placement needs, before rounding up to sites.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - the pads of twinsite__a22oi_2 in each half, the A2 pair bridged in the upper gap (drawn)
     - 5.44
     - 12
     - A1 joined on li1, B1 and B2 on met1
   * - the same with the gaps swapped
     - 5.44
     - 12
     - the drawn cell upside down
   * - every line padded on its own, alternating between the gaps
     - 5.49
     - 12
     - at most one input per gap can be joined on li1
   * - the drawn pads, with the A2 lines padded on their own in the upper gap
     - 5.64
     - 13
     - two pads side by side keep 0.24 um
   * - every assignment of the pads to the gaps, with and without the bridge (384)
     - 5.44 to 7.50
     - 12 to 17
     - eight fit 12 sites and none fits 11

The lower gap sets the width. From the left side it holds a pad at its least distance from the side, a line, a pad, the A2 pair at the contacted pitch, a pad, a line and a pad at its least distance from the right side: 0.31 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.22 + (0.15 + 0.30 + 0.15) + 0.22 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.31 = 5.44 um. Eleven sites give 5.06 um, so the cell is 12 sites wide.

A twinsite__a22oi_2 pays one pad of 0.65 um for each input. This cell pays seven for its four inputs where two cells of drive 2 would pay eight. Only the A2 pad, under both A2 lines, serves more fingers than a pad of twinsite__a22oi_2, namely all four of each A2 device against two. Every other pad serves one line, two fingers of each device, as before. The lower gap still carries four pads, and the cell needs 12 sites against the 14 of two twinsite__a22oi_2.

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion ends and middle, two each
     - li1 down to the rail strip
   * - Y
     - n diffusion between B1 and A1 of each half, two; p diffusion between B2 and B1 of each half, two
     - li1 from each n contact through a passage in the gap, met1 from there over the p strap to a bar under VPWR, two mcon at each end; li1 crosses under VPWR at x = 1.11 to 1.28 and 3.925 to 4.095
   * - VPWR
     - p diffusion between A1 and A2 of each half, two
     - li1 up to the rail piece
   * - p stack node
     - p diffusion ends, middle and between B1 and A1 of each half, two each, stacked
     - li1 strap along the bottom of the p diffusion
   * - A1
     - two in each pad
     - li1 from pad to pad in the lower gap
   * - A2
     - two in the bridged pad
     - li1 pin over the pad
   * - B1, B2
     - two in each pad
     - met1 bar along the outer rail, two mcon on each pad

Y cannot join n and p of a row on the met1 strap of twinsite__a22oi_2, whose lower end covers y = 0.44 to 0.69 um on the n contact's li1, because the B bars have to pass below it on met1 along the rail. The li1 of each Y n contact therefore reaches up into the gap through a passage, a li1 column one mcon wide that keeps li.3 from the pads on both sides (``device::passage``) and ends li.3 below the p strap. Two mcon stacked at the top of the column start a met1 climb, which crosses the p strap to a met1 bar at y = 2.08 to 2.33 um. The bar joins both halves and, through two mcon on each, the Y li1 above the strap, and the upper row has the mirror of it. The climbs start at y = 0.775 um, m1.2 above the B bar, which runs from m1.2 above the rail.

.. list-table::
   :header-rows: 1

   * - row
     - passage, left half (um)
     - passage, right half (um)
   * - lower
     - x = 1.21 to 1.38, between the B2 and A1 pads, which leave exactly one column
     - x = 4.14 to 4.31, between the A1 and B2 pads, exactly one column
   * - upper
     - x = 1.71 to 1.88, between the B1 and A2 pads, next to the Y contact
     - x = 3.35 to 3.52, between the A2 and B1 pads, next to the Y contact

The placement is not symmetric, because ``device::place`` puts each item at its least x from the left. The right half's terminal between A1 and B1 is 0.64 um long, against 0.35 um in the left half. Its Y and p node cuts sit at its left end, licon.11 from the A1 line, so that the Y li1 above the strap on the right is 0.71 um wide and holds two mcon side by side. With the cuts centred it was 0.54 um wide, less than the 0.55 um that two mcon need at the relaxed ct.2, and the relaxed deck found li.3 at 0.175 um beside the mcon.

No met1 of the cell lies over an A pad. The A1 crossings at x = 1.61 and 3.91 um lie beside the Y climbs, too near for the router's via, so the pin keeps four.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.07, 2.53, 2.99 and 3.45 at y = 1.19
   * - A2
     - li1
     - 2.53 and 2.99 at y = 4.25
   * - B1
     - li1 and met1
     - 1.15, 3.91 and 4.37 at y = 4.25
   * - B2
     - li1 and met1
     - 0.69 and 4.83 at y = 1.19
   * - Y
     - li1 and met1
     - 0.69, 1.15 and 4.37 at y = 2.21 and 3.23
   * - VGND, VPWR
     - met1 rails
     -

Apart from the rails and the VPWR pieces, li1 keeps 0.155 um, poly 0.35 um, met1 0.33 um, diffusion 0.175 um and npc 0.31 um from the sides. The cut counter finds 52 nodes, each with two cuts or more.

The cell is 12 sites, 5.52 by 5.44 um or 30.029 um2 (figure ``twinsite__a22oi_4.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.41 times the kit's sky130_fd_sc_hd__a22oi_4 (7.82 by 2.72 um, 21.27 um2) and 0.86 times two twinsite__a22oi_2 (35.03 um2).

twinsite__a22oi_ad_2
--------------------

twinsite__a22oi_2 with an antenna diode on each input. The function, Y = !((A1 & A2) | (B1 & B2)), and the eight nfets and eight pfets are those of twinsite__a22oi_2, one kit finger of each device in each row, and each of A1, A2, B1 and B2 also carries one N+ junction to the substrate. The schematic has the transistors of twinsite__a22oi_2 and four sky130_fd_pr__diode_pw2nd_05v5 from VNB to the inputs, written as in twinsite__diode_2 with the drawn perimeter and area. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

Each diode is drawn as the junctions of twinsite__diode_2 are, by ``device::diode``: N+ diffusion of the Magic type ``ndiode``, which Magic writes with nsdm 0.125 um round it and areaid_diode over it, and ``ndiodec`` cuts from the contact procedure. In y it spans the substrate part of its row as in twinsite__diode_2, from half of difftap.3 above the row boundary to nsd.5a under the nsdm band. In x it is 0.27 um wide, one cut with licon.5a on both sides, and its two cuts are stacked with licon.5c in y at the heights of the cuts of twinsite__diode_2. li1 covers them with li.5 in x, and keeps li.3 from the VGND strip.

.. list-table::
   :header-rows: 1

   * - junction
     - diffusion, lower row (um)
     - area (um²)
     - perimeter (um)
   * - each of the four
     - 0.27 wide, y 0.135 to 0.89
     - 0.20385
     - 2.05
   * - all four
     -
     - 0.8154
     - 8.20

Each junction has 0.47 times the area of the kit's sky130_fd_sc_hd__diode_2 (0.4347 um²). Its cuts lie at y = 0.275 to 0.445 and 0.635 to 0.805 um in the lower row and at 4.63 to 4.80 and 4.99 to 5.16 um in the upper one.

An N+ diode must lie in the substrate part of a row, which the n diffusion fills between its end contacts, so the diodes lie beyond the ends of the n diffusion, difftap.3 from it. The only li1 of an input is the li1 over its pad, and in each gap the two pads lie at the two ends. Each diode is therefore tied to the pad nearest to it in the gap of its own row (``device::tie``), with a li1 column over the diode up to the pad's height and a band across the gap to the pad. The band passes over one gate line at most and stays 0.26 um above the li1 of the VGND end contact.

.. list-table::
   :header-rows: 1

   * - diode
     - row
     - x (um)
     - tied to
   * - B2
     - lower
     - 0.305 to 0.575
     - the B2 pad, beside it
   * - B1
     - upper
     - 0.305 to 0.575
     - the B1 pad, across the B2 line
   * - A1
     - lower
     - 3.565 to 3.835
     - the A1 pad, across the A2 line
   * - A2
     - upper
     - 3.565 to 3.835
     - the A2 pad, beside it

The width is set by the n diffusion rows. From the left side each holds half of difftap.3, the diode, difftap.3 and the VGND end contact (licon.11, licon.1 and licon.5c, 0.305 um) up to the B2 line. The B1 line follows at the contacted pitch. The A1 line keeps poly.2 from the B1 pad in the upper gap, which keeps poly.2 from the B2 line, and A2 follows A1 at the contacted pitch. The right end mirrors the left: 0.135 + 0.27 + 0.27 + 0.305 + (0.15 + 0.22 + 0.65 + 0.22) + 0.45 + 0.15 + 0.305 + 0.27 + 0.27 + 0.135 = 3.80 um. Eight sites give 3.68 um, so the cell is 9 sites wide, two more than twinsite__a22oi_2. The gaps need less, because the B2 pad ends with its line and lies over the end contact, and the upper gap, which ends with the A2 pad at its least distance from the right side, needs 3.55 um. Of the 16 assignments of the four pads to the two gaps, sized with ``device::place`` at the relaxed values, the drawn one and the one with the gaps swapped need 3.80 um and the others 3.82 to 4.28 um, so none fits 8 sites.

After centring in the 9 sites, with 0.17 um to spare on each side, ``device::place`` puts the gates at x = 1.15, 1.60, 2.39 and 2.84 um, with pitches of 0.45, 0.79 and 0.45 um.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - B2 0.65 to 1.30, A1 1.97 to 2.62
     - B1, A2
   * - upper
     - B1 1.52 to 2.17, A2 2.76 to 3.41
     - B2, A1

The wiring of the transistors is that of twinsite__a22oi_2, with one change. The terminal between B1 and A1 is 0.64 um long, and its Y and p node cuts sit at its right end, licon.11 from the A1 line. The Y li1 above the p strap is then 0.71 um wide (x = 1.265 to 1.975 um) and holds the two mcon of the met1 join (x = 1.355 to 1.905 um). A first drawing with the cuts centred, as in twinsite__a22oi_2, put the mcon 0.08 um from the p node column, and the relaxed deck flagged li.3. The Y met1 strap runs at x = 1.48 to 1.78 um, and li1 crosses under VPWR at x = 1.805 to 1.975 um.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.07, 2.53, 2.99 and 3.45 at y = 1.19
   * - A2
     - li1
     - 2.99 and 3.45 at y = 4.25
   * - B1
     - li1
     - 0.69, 1.15 and 2.07 at y = 4.25
   * - B2
     - li1
     - 0.69 and 1.15 at y = 1.19
   * - Y
     - li1 and met1
     - 1.61 at y = 0.51 to 2.21 and 3.23 to 4.93
   * - VGND, VPWR
     - met1 rails
     -

The crossings listed for the inputs are those at which a via of the router's size (L1M1_PR, met1 0.29 by 0.23 um in either direction) keeps m1.2 from the cell's other met1. The Y strap crosses the B1 band in the upper gap, as in twinsite__a22oi_2, and covers the B1 crossing at x = 1.61 um. The B1 crossings beside it keep 0.215 um (x = 1.15) and 0.175 um (x = 2.07) from the strap. In the lower gap the strap passes between the B2 and A1 pads. The diode columns (x = 0.265 to 0.615 and 3.525 to 3.875 um) hold no crossing.

The LEF carries ANTENNAGATEAREA 0.495 um² and ANTENNADIFFAREA 0.20385 um² on each input. Magic writes 0.69885 um² of gate area, because it counts the diode's junction as gate area as well. An antenna check divides the wire's area by the gate area, so the larger figure would make it optimistic, and layout/build.tcl takes the junction out again on every pin that has both figures and more gate than junction (frame::lef_antenna). The DIODE pin of twinsite__diode_2 keeps both figures equal, as the kit's diode_2 carries them.

Apart from the rails and the VPWR pieces, li1 keeps 0.265 um, poly 0.65 um, met1 1.285 um, diffusion 0.305 um and npc 0.61 um from the sides. The cut counter finds 32 nodes, the 28 of twinsite__a22oi_2 and the four diodes, each with two cuts or more.

The cell is 9 sites, 4.14 by 5.44 um or 22.522 um2 (figure ``twinsite__a22oi_ad_2.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.29 times twinsite__a22oi_2 (17.517 um2) and 0.60 times twinsite__a22oi_2 beside four twinsite__diode_2 (37.54 um2).

twinsite__a22oi_ad_4
--------------------

twinsite__a22oi_4 with an antenna diode on each input. The function and the sixteen nfets and sixteen pfets are those of twinsite__a22oi_4, two kit fingers of each device in each row, and the schematic adds four sky130_fd_pr__diode_pw2nd_05v5 from VNB to the inputs, as in twinsite__a22oi_ad_2. The diodes are those of twinsite__a22oi_ad_2, 0.27 by 0.755 um each, with an area of 0.20385 um² and a perimeter of 2.05 um. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

In twinsite__a22oi_4 the li1 of A1 (the lower gap, joined across the A2 lines) and of A2 (the bridged pad in the upper gap) lies between the Y passages, which take the Y li1 of each half from its n contact into the gap, and the B pads at the gap ends. Neither input reaches a row end on li1, and the n diffusion under them is the VGND contact that the halves share. In this cell each half therefore ends in a VGND contact of its own, and the A1 diode (lower row) and the A2 diode (upper row) lie between the halves, difftap.3 from both. The A1 li1 crosses the middle in the lower gap as before, and the two A2 lines have a pad each in the upper gap, joined on li1 across the middle. The B pairs are joined on met1 along the outer rails as in twinsite__a22oi_4, so one diode each serves them. The B2 and B1 diodes lie beyond the left end of the n diffusion, tied to the left B2 pad in the lower gap and to the left B1 pad in the upper one, across the left B2 line. The right end carries no diode.

.. list-table::
   :header-rows: 1

   * - diode
     - row
     - x (um)
     - tied to
   * - B2
     - lower
     - 0.18 to 0.45
     - the left B2 pad, beside it
   * - B1
     - upper
     - 0.18 to 0.45
     - the left B1 pad, across the left B2 line
   * - A1
     - lower
     - 3.44 to 3.71
     - the A1 li1 between the A1 pads, above it
   * - A2
     - upper
     - 3.44 to 3.71
     - the li1 joining the A2 pads, below it

Eight gate lines run through both rows in the order B2, B1, A1, A2, A2, A1, B1, B2, with left edges at x = 1.025, 1.475, 2.265, 2.715, 4.285, 4.735, 5.525 and 5.975 um after centring. The n diffusion of each row is in two pieces (x = 0.72 to 3.17 and 3.98 to 6.43 um). The p diffusion stays in one piece, and its terminal between the A2 lines (1.42 um) is contacted at both ends, licon.11 from each line.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - B2 0.525 to 1.175, A1 1.845 to 2.495, A1 4.655 to 5.305, B2 5.895 to 6.545
     - B1, A2, A2, B1
   * - upper
     - B1 1.395 to 2.045, A2 2.635 to 3.285, A2 3.785 to 4.435, B1 5.105 to 5.755
     - B2, A1, A1, B2

The lower gap sets the width. From the left side it holds the left B2 line at the end of the diode and the VGND contact (0.135 + 0.27 + 0.27 + 0.305 = 0.98 um, with the B2 pad over the end contact), the B1 line at the contacted pitch, the A1 pad and the A2 line, the middle of 1.57 um from one A2 line to the other (the line, two VGND end contacts, and the diode with difftap.3 on both sides), then the A1 pad, the B1 line and the B2 pad, each poly.2 from the one before, and the pad's least distance from the right side: 0.98 + 0.45 + (0.15 + 0.22 + 0.65 + 0.22) + 1.57 + (0.15 + 0.22 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65) + 0.31 = 6.81 um. Fourteen sites give 6.44 um, so the cell is 15 sites wide. The middle costs 1.12 um over the contacted pitch at which twinsite__a22oi_4 shares its VGND contact, and with it alone the chain is 6.56 um, already over 14 sites. The left diodes add 0.25 um, less than their 0.54 um, because the left B2 pad then ends with its line instead of reaching 0.37 um past it, and B1 follows B2 at the contacted pitch, where twinsite__a22oi_4 has 0.74 um.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - halves apart with the A diodes between them, B diodes at the left end (drawn)
     - 6.81
     - 15
     -
   * - the same with the B diodes at the right end
     - 6.81
     - 15
     - the mirror image of the drawn cell
   * - the B2 diode at the left end and the B1 diode at the right end
     - 7.06
     - 16
     - both ends pay for a diode
   * - the drawn cell with the A2 lines under one bridged pad
     - 6.81
     - 15
     - a poly pad 1.72 um long, where two pads are drawn
   * - the drawn cell with the gate pitches of twinsite__a22oi_4, moved right by the diode
     - 7.10
     - 16
     - B1 0.74 um from B2
   * - halves apart with no diode at the ends, for reference
     - 6.56
     - 15
     -

The terminals between B1 and A1 are 0.64 um long in both halves, and their Y and p node cuts sit at the end next to A1, licon.11 from the A1 line, as in the right half of twinsite__a22oi_4. The Y li1 above the p strap of each half is then 0.71 um wide and holds two mcon side by side. With the cuts of the left half centred between its lines it would be 0.54 um wide, less than the 0.55 um that two mcon need at the relaxed ct.2. The Y passages, climbs and met1 bars are those of twinsite__a22oi_4. The B2 bar along the lower rail and the B1 bar along the upper one pass over the A1 and A2 diode columns, which carry no mcon.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.07, 2.53, 2.99, 3.45, 3.91, 4.37 and 4.83 at y = 1.19
   * - A2
     - li1
     - 2.99, 3.45, 3.91 and 4.37 at y = 4.25
   * - B1
     - li1 and met1
     - 0.23 at y = 4.25, 4.59 and 4.93, and 0.69, 1.15, 1.61, 5.29 and 5.75 at y = 4.25
   * - B2
     - li1 and met1
     - 0.23 at y = 0.51, 0.85 and 1.19, and 0.69, 1.15 and 6.21 at y = 1.19
   * - Y
     - li1 and met1
     - 1.15 to 5.75 at y = 2.21 and 3.23
   * - VGND, VPWR
     - met1 rails
     -

As for twinsite__a22oi_ad_2, the input crossings listed are those at which a via of the router's size keeps m1.2 from the cell's other met1. The A1 crossing at x = 5.29 um lies beside the right Y climb, and the B1 crossing at x = 2.07 um beside the left one. The A1 diode column holds crossings at x = 3.45 um under and beside the B2 bar (y = 0.51 and 0.85), and the A2 column the mirror of them under the B1 bar, and none of these is listed.

The LEF carries ANTENNAGATEAREA 0.99 um², as in twinsite__a22oi_4, and ANTENNADIFFAREA 0.20385 um² on each input. Magic writes 1.19385 um² of gate area, and layout/build.tcl takes the junction out again (see twinsite__a22oi_ad_2).

Apart from the rails and the VPWR pieces, li1 keeps 0.14 um, poly 0.355 um, met1 0.335 um, diffusion 0.18 um and npc 0.315 um from the sides. The cut counter finds 59 nodes, each with two cuts or more: the 52 of twinsite__a22oi_4, the four diodes, the second VGND end contact of each row and the second A2 pad. The two p contacts between the A2 lines share one terminal and one li1 strap, so they count as one node.

The cell is 15 sites, 6.90 by 5.44 um or 37.536 um2 (figure ``twinsite__a22oi_ad_4.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.25 times twinsite__a22oi_4 (30.029 um2) and 0.75 times twinsite__a22oi_4 beside four twinsite__diode_2 (50.05 um2).

twinsite__o22ai_2
-----------------

The De Morgan dual of twinsite__a22oi_2, Y = !((A1 | A2) & (B1 | B2)), with the device sizes of sky130_fd_sc_hd__o22ai_2: eight nfet_01v8 of 0.65/0.15 um and eight pfet_01v8_hvt of 1.0/0.15 um, one kit finger of each device in each row. The series stacks are the pull-ups, in the kit's order VPWR - B1 - pb - B2 - Y and VPWR - A1 - pa - A2 - Y, and the parallel pairs are the pull-downs, Y - (B1 | B2) - n - (A1 | A2) - VGND. No finger is split. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

Four gate lines run through both rows in the order B1, B2, A2, A1, with left edges at x = 0.50, 1.31, 1.76 and 2.57 um after centring in the sites. As in twinsite__a22oi_2, the first and third lines are padded in the lower gap and the second and fourth in the upper one.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower and upper
     - n, B1, Y, B2, n, A2, VGND, A1, n
     - VPWR, B1, pb, B2, Y, A2, pa, A1, VPWR

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - B1 0.37 to 1.02, A2 1.68 to 2.33
     - B2, A1
   * - upper
     - B2 0.87 to 1.52, A1 2.13 to 2.78
     - B1, A2

The n, pb and pa nodes are separate nets in each row.

The dual moves the node that the four devices of a row share from the p diffusion to the n diffusion. In twinsite__a22oi_2 the p node is tied by a li1 strap along the bottom of the 1.0 um p diffusion, and Y and VPWR are contacted above it with two cuts stacked. The n diffusion is 0.65 um high, and a strap there (licon.5c, a cut and li.3, 0.42 um) leaves 0.23 um, room for one row of cuts. The n node is therefore joined by two straps. One runs along the bottom of the n diffusion from the left end to the middle terminal, under Y, which leaves upwards (y = 0.29 to 0.46 um). The other runs along the top from the middle terminal to the right end, over VGND, which leaves downwards to the rail (y = 0.73 to 0.91 um). The Y and VGND terminals hold their two cuts side by side, so B1 to B2 and A2 to A1 stand 0.15 + 2 x 0.065 + 2 x 0.17 + 0.19 = 0.81 um apart, where the pads of twinsite__a22oi_2 set 0.74 um.

The p diffusion carries no strap. Its shared terminal between B2 and A2 is Y, which crosses under VPWR straight up from its p contact at x = 1.525 to 1.695 um. In twinsite__a22oi_2 Y crosses at the right end of its li1 over the p strap, between B2 and B1 (x = 1.175 to 1.345 um).

The width is set by the diffusion and not by the gaps. From the left side it holds half of difftap.3 and the end contact up to the B1 line, the two pitches of 0.81 um around the contacted pitch between B2 and A2, and the A1 line with its end contact and half of difftap.3: 0.135 + 0.305 + 0.81 + 0.45 + 0.81 + 0.15 + 0.305 + 0.135 = 3.10 um. The gaps need less. The lower one holds the B1 pad at its least distance from the side, the B2 line 0.29 um past the pad, the A2 pad, and the A1 line with its end contact, within the same 3.10 um. The upper one ends with the A1 pad at its least distance from the right side and needs 3.03 um. In twinsite__a22oi_2 the lower gap sets the width at 3.01 um. Six sites give 2.76 um, so both cells are 7 sites wide.

The arrangements below were sized with ``device::place`` at the relaxed values, in the line order above with the pitches of 0.81, 0.45 and 0.81 um. Widths are the chain that the placement needs, before rounding up to sites.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - B1 and A2 padded in the lower gap, B2 and A1 in the upper one (drawn)
     - 3.10
     - 7
     -
   * - the same with the gaps swapped
     - 3.10
     - 7
     - the drawn cell upside down
   * - B1 and A1 padded in one gap, B2 and A2 in the other
     - 3.16
     - 7
     - not drawn
   * - three or four pads in one gap
     - 3.47 to 3.94
     - 8 to 9
     -
   * - the pitches of twinsite__a22oi_2 (0.74, 0.50 and 0.74 um), drawn pads
     - 3.01
     - 7
     - the Y and VGND terminals are too narrow for two cuts side by side

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion between A2 and A1, two side by side
     - li1 down to the rail strip
   * - Y
     - n diffusion between B1 and B2, two side by side; p diffusion between B2 and A2, three stacked
     - met1 joins n and p through two mcon at each end, li1 crosses under VPWR at x = 1.525 to 1.695
   * - VPWR
     - p diffusion ends, two each, stacked
     - li1 up to the rail piece
   * - n node
     - n diffusion ends and middle, two each, stacked
     - li1 strap along the bottom from the left end to the middle, and along the top from the middle to the right end
   * - pb, pa
     - p diffusion between B1 and B2 and between A2 and A1, three each, stacked
     - li1 over the cuts
   * - A1, A2, B1, B2
     - two in the gate pad
     - li1 pin over the pad

The n node columns at the left end and in the middle are as wide as their cuts, and their upper cut has li.5 above it, so that the Y li1 keeps li.3 from them. The VGND li1 is as wide as its cuts for the same reason towards the right end column, and it ends li.5 above them, li.3 below the upper strap.

The Y li1 of the n diffusion is closed in by the n node columns, the lower strap and the B1 or B2 pad above it, so Y joins n and p on met1. Two mcon side by side on that li1 (y = 0.64 to 0.81 um) start a met1 bar, which runs right to a climb through the gap. The climb ends on a met1 pad over two mcon stacked in the Y column of the p diffusion (x = 1.485 to 1.735 um, y = 1.505 to 2.195 um, and its mirror). The gaps hold their pads at different x, so the climb of each row passes its own gap beside the pads: in the lower row at x = 1.485 to 1.65 um, left of the A2 pad, and in the upper row at x = 1.55 to 1.735 um, right of the B2 pad. No met1 of the cell lies over an input pad.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 2.53 at y = 4.25
   * - A2
     - li1
     - 2.07 at y = 1.19
   * - B1
     - li1
     - 0.69 at y = 1.19
   * - B2
     - li1
     - 1.15 at y = 4.25
   * - Y
     - li1 and met1
     - 1.61 at y = 1.87, 2.21, 3.23 and 3.57
   * - VGND, VPWR
     - met1 rails
     -

Each input pin has one track crossing. A via of the router's size on it keeps at least 0.195 um (B1, B2), 0.20 um (A2) and 0.65 um (A1) from the nearest met1 of the cell.

Apart from the rails and the VPWR pieces, li1 keeps 0.175 um, poly 0.37 um, met1 0.635 um, diffusion 0.195 um and npc 0.33 um from the sides. The cut counter finds 32 nodes, each with two cuts or more. The kit's sky130_fd_sc_hd__o22ai_2 has 25 nodes, of which five hold one cut and have no room for a second.

The cell is 7 sites, 3.22 by 5.44 um or 17.517 um2 (figure ``twinsite__o22ai_2.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.40 times the kit's sky130_fd_sc_hd__o22ai_2 (4.60 by 2.72 um, 12.51 um2) and the same as twinsite__a22oi_2.

a22o stage sizes
----------------

Device widths of the a22o cells follow the kit's sky130_fd_sc_hd__a22o_2 and sky130_fd_sc_hd__a22o_4 stage by stage (design review S1), so that input load and drive match the kit cell and the study books only the layout's cost.

.. list-table::
   :header-rows: 1

   * - cell
     - first stage
     - output stage
   * - twinsite__a22o_aoi_2
     - the kit's AOI, one finger per device: four 0.65 um nfets and four 1.0 um pfets
     - the kit's inverter, two fingers of 0.65 and 1.0 um
   * - twinsite__a22o_nand_2
     - two NAND2 with one 0.65 um nfet and one 1.0 um pfet per input, the input load of the kit's a22o_2
     - NAND2 with two 0.65 um nfets per input in each row, so that the series stack matches the kit inverter's pull-down, and one 1.0 um pfet per input in each row
   * - twinsite__a22o_aoi_4
     - the AOI of the kit's a22o_4, two fingers per device, one in each row: eight 0.65 um nfets and eight 1.0 um pfets
     - the kit a22o_4's inverter, four fingers of 0.65 and 1.0 um, two in each row
   * - twinsite__a22o_nand_4
     - two NAND2 with two 0.65 um nfets and two 1.0 um pfets per input, one of each in each row, the input load of the kit's a22o_4
     - NAND2 with eight stacks of two 0.65 um nfets, four in each row, whose pull-down matches the four-finger inverter's 2.6 um, and four 1.0 um pfets per input, two in each row

All four cells are drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

twinsite__a22o_aoi_2
--------------------

X = (A1 & A2) | (B1 & B2) as an AOI into an inverter, with the AOI output named Z and the pull-up's middle node m.

Each of the five gate nets (A1, A2, B1, B2 and Z) needs a gate pad of 0.65 um, and a row's lines can only be padded in that row's gap, so one gap holds three pads: 0.31 + 3 x 0.65 + 2 x 0.24 + 0.31 = 3.05 um, more than the 2.76 um of six sites. The arrangements below were sized with ``device::place`` at the relaxed values. Widths are the chain that the placement needs, before rounding up to sites.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - the whole AOI in the lower row, one inverter finger in each row
     - 4.44
     - 10
     - four AOI pads in the lower gap
   * - the A stack and A pull-up pair in the lower row and the B ones in the upper row, one inverter finger in each row
     - 3.07
     - 7
     - the row whose pull-up pair has no VPWR terminal needs a break in its p diffusion beside the inverter, and X, Z and m cross VPWR
   * - the A stack and both inverter fingers in the lower row, the B stack in the upper row, the inverter padded in the lower gap
     - 3.13
     - 7
     - three pads in the lower gap, and Z reaches the lower gap through the lower row
   * - as above, the inverter lines reaching up to a pad in the upper gap (drawn)
     - 3.13
     - 7
     - Z of the upper row, the inverter pad and the B pull-up meet in the upper row

The drawn arrangement keeps X inside the lower row, where it joins n and p on met1, and only Z and m cross VPWR. The upper row has no diffusion to the right of the B stack, so the inverter lines pass through it to their pad without forming devices. A lower-row line and an upper-row line end 0.17 um apart across VPWR, so the A and B lines stand at least 0.14 um apart in x.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower
     - Z, A1, na, A2, VGND, inverter, X, inverter, VGND
     - VPWR, A1, m, A2, VPWR, inverter, X, inverter, VPWR
   * - upper
     - Z, B1, nb, B2, VGND
     - Z, B1, m, B2, Z

.. list-table::
   :header-rows: 1

   * - node
     - wiring
   * - X
     - n and p of the lower row, two cuts each, joined on met1 through two mcon at each end
   * - Z
     - lower n end, joined on met1 to a li1 crossing under VPWR, with the met1 line crossing the gap between the A1 and A2 pads; in the upper row the crossing meets the right Z column, a li1 strap along the gap side joins both Z ends, and a li1 drop reaches the inverter pad; the upper n end joins the strap on met1 left of the B1 pad
   * - m
     - one column in both rows, crossing VPWR straight, contacted above the Z strap in the upper row
   * - VGND, VPWR
     - li1 columns to the rail strips and pieces

The n VGND cut between A2 and the inverter sits at the left of its terminal, so that the X li1 keeps li.3. The m contacts of both rows share one x, which the script computes as the leftmost column that lies licon.11 clear of the A and B gates in both rows, and it stops with an error where no such column exists.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 0.69, 1.19
   * - A2
     - li1
     - 1.61, 1.19
   * - B1
     - li1
     - 0.69, 4.25
   * - B2
     - li1
     - 1.61, 4.25
   * - X
     - li1 and met1
     - 2.53, 0.51
   * - VGND, VPWR
     - met1 rails
     -

The cell is 7 sites, 3.22 by 5.44 um or 17.517 um2 (figure ``twinsite__a22o_aoi_2.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.75 times the kit's sky130_fd_sc_hd__a22o_2 (3.68 by 2.72 um, 10.01 um2).

twinsite__a22o_nand_2
---------------------

X = (A1 & A2) | (B1 & B2) as NAND(A1, A2) and NAND(B1, B2), named na and nb, into a NAND2.

The first stages stand at the left, NAND(A) in the lower row and NAND(B) in the upper one, their lines staggered by the 0.14 um that facing lines keep. The output stage has four lines through both rows in the order nb, na, na, nb, so that each row holds two series stacks that share X in the middle and VGND at their ends. Only the first two lines cross p diffusion, which gives one pfet per input in each row. The two na lines are bridged by one pad in the lower gap. The nb lines are the outer pair and cannot be bridged without crossing the na lines, so each has a pad in the upper gap and the two pads are joined on li1 across the na lines.

Seven gate nets need pads (A1, A2, B1, B2, na, and nb twice), and the last output line's pad reaches 0.5 um past its line. ``device::place`` needs 4.80 um, 11 sites. A probe outside the project placed the same lines with both first stages left or right of the output stage, the nb and na pads in either gap, and every pad offset in steps of 0.1 to 0.15 um, and found no arrangement shorter than 4.80 um.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower
     - na, A2, s, A1, VGND, nb, s, na, X, na, s, nb, VGND
     - VPWR, A2, na, A1, VPWR, nb, X, na, VPWR
   * - upper
     - nb, B2, s, B1, VGND, nb, s, na, X, na, s, nb, VGND
     - VPWR, B2, nb, B1, VPWR, nb, X, na, VPWR

.. list-table::
   :header-rows: 1

   * - node
     - wiring
   * - na
     - n end and p contact of the lower row and a li1 stub to the bridge pad, joined by a met1 bar in the n row, a met1 bar in the p row and one met1 line between them at the stub
   * - nb
     - n end and p contact of the upper row and the first nb pad, joined in the same way in the upper row
   * - X
     - p columns of both rows crossing VPWR straight on li1; in each row the n contact joins the p column on met1
   * - VGND, VPWR
     - li1 columns to the rail strips and pieces

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 1.61, 1.19
   * - A2
     - li1
     - 0.69, 1.19
   * - B1
     - li1
     - 1.61, 4.25
   * - B2
     - li1
     - 0.69, 4.25
   * - X
     - li1 and met1
     - 3.45, 0.51
   * - VGND, VPWR
     - met1 rails
     -

The cell is 11 sites, 5.06 by 5.44 um or 27.526 um2 (figure ``twinsite__a22o_nand_2.area_um2`` of ``signoff run signoff/twinsite.toml``), 2.75 times the kit's sky130_fd_sc_hd__a22o_2 and 1.57 times twinsite__a22o_aoi_2.

twinsite__a22o_aoi_4
--------------------

The drive-4 form of twinsite__a22o_aoi_2, X = (A1 & A2) | (B1 & B2) as an AOI into an inverter, with the stage sizes of sky130_fd_sc_hd__a22o_4. The AOI has two fingers per logical device (eight nfet_01v8 of 0.65/0.15 um and eight pfet_01v8_hvt of 1.0/0.15 um) and the inverter four fingers of each type at the same sizes. Each row holds a whole AOI, one finger of each of its devices as in a row of twinsite__a22oi_2, and two inverter fingers. As in the _2 cell, the AOI output is named Z and the pull-up's middle node m. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

Six gate lines run through both rows in the order A2, A1, B1, B2, INV, INVB, with left edges at x = 0.49, 1.23, 1.73, 2.49, 3.48 and 3.93 um after centring in the sites.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower and upper
     - VGND, A2, n, A1, Z, B1, n, B2, VGND, INV, X, INVB, VGND
     - m, A2, VPWR, A1, m, B1, Z, B2, m, then VPWR, INV, X, INVB, VPWR

The n stack nodes and m are separate nets in each row, as in twinsite__a22oi_4. Z and X are one net each and cross VPWR.

The pull-up is two parallel pairs in series, so a p diffusion that holds both pairs with each pair side by side ends on m at both ends, while the inverter needs VPWR beside it. The inverter's p diffusion therefore starts difftap.3 past the AOI's, and B2 and INV stand 0.99 um apart where a shared contact would allow 0.45 um. A probe outside the project tried every order of the six lines and found none that keeps both diffusions of a row in one piece.

The Z pad bridges the two inverter lines, which ``device::place`` widens under INVB. The A1 pad and the Z pad lie in the lower gap, so that only the B lines pass between Z's n contact and the Z pad there. A2, B1 and B2 are padded in the upper gap.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - A1 0.86 to 1.51, Z 3.43 to 4.08
     - A2, B1, B2
   * - upper
     - A2 0.36 to 1.01, B1 1.60 to 2.25, B2 2.49 to 3.14
     - A1, INV, INVB

The arrangements below were sized with ``device::place`` at the relaxed values. Widths are the chain that the placement needs, before rounding up to sites.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - the lines above, A1 and Z padded in the lower gap, A2, B1 and B2 in the upper gap (drawn)
     - 4.495
     - 10
     - 4.47 um before the right VGND contact moves clear of the Z pad
   * - the same with the gaps swapped
     - 4.495
     - 10
     - the drawn cell upside down
   * - the same lines with the pads of twinsite__a22oi_2 (A1 and B2 in one gap, A2 and B1 in the other), Z in either gap
     - 4.45
     - 10
     - a B pad stands between Z's n contact and the Z pad in both gaps, so Z would need met1 over an input pad
   * - B2, B1, A1, A2, INV, INVB with the p diffusion broken between A1 and A2 instead
     - 4.45
     - 10
     - m on both sides of the break, and Z four lines from its pad
   * - A1, A2, INV, INVB, B2, B1, the inverter in the middle
     - 4.45
     - 10
     - Z at both n ends and m in two pieces, each joined across the inverter
   * - the drawn lines with INV and INVB padded on their own
     - 4.76
     - 11
     - two Z pads in the lower gap
   * - every order of the six lines with two diffusion breaks or fewer, every gap for each pad, Z bridged or split (probe outside the project, pads anywhere over their lines, 17,088 placements)
     - 4.16 to 5.72
     - 10 to 13
     - none fits 9 sites

The upper gap and the p break set the width. From the left side the upper gap holds the A2 pad at its least distance from the side, the A1 line, the B1 pad and the B2 pad, whose line stands at its left edge: 0.31 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.24 = 2.44 um. The B2 line, the m contact, the break, the VPWR contact, the two inverter lines at the contacted pitch, the Z pad li past INVB, the clearance of the right VGND column and the right end contact with half of difftap.3 add 0.15 + 0.065 + 0.17 + 0.05 + 0.27 + 0.05 + 0.17 + 0.065 + 0.15 + 0.30 + 0.15 + 0.03 + 0.06 + 0.17 + 0.07 + 0.135 = 2.055 um, 4.495 um in all. Nine sites give 4.14 um, so the cell is 10 sites wide.

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion ends and between B2 and INV, two each
     - li1 down to the rail strip
   * - Z
     - n diffusion between A1 and B1, two; p diffusion between B1 and B2, two
     - lower row: li1 from the n contact up beside the A1 pad and along the gap over the B lines to the Z pad, and a met1 drop from the p contact's li1 to that li1, two mcon at each end; upper row: met1 from the n contact up between the A1 line and the B1 pad and along under VPWR to the p contact, two mcon at each end; li1 crosses under VPWR at x = 1.82 to 1.99
   * - X
     - n and p diffusion between INV and INVB, two each
     - li1 from the upper n contact straight through the upper gap and under VPWR to the lower p contact (x = 3.695 to 3.865); the lower n contact joins it on met1 over the Z pad, two mcon at each end
   * - VPWR
     - p diffusion between A2 and A1, above the strap, and at both ends of the inverter, two each
     - li1 up to the rail pieces; the right column through two mcon under a met1 tab in each row
   * - m
     - p diffusion ends of the AOI and between A1 and B1, two each, stacked
     - li1 strap along the bottom of the p diffusion
   * - A1, A2, B1, B2
     - two in the gate pad
     - li1 pin over the pad

As in twinsite__a22oi_2, m is tied on li1 below the Z and VPWR contacts, so Z reaches its n contact over the strap on met1. In the lower row the n contact climbs into the gap one li1 spacing right of the A1 pad (x = 1.72 um) and meets the Z pad on li1. The p contact's li1 spans the terminal between the m columns, and its met1 drop lands on the gap li1 between the B lines, where no input pad lies. In the upper row the gap holds the B1 pad right of the n contact, so Z climbs on met1 left of that pad and runs along under VPWR.

The lower X contact lies under the Z pad and cannot reach the p contact on li1. Its li1 is wide enough for two mcon side by side, which needs the right VGND column to reach li.5 above its cuts instead of beside them. That column then lies 0.17 um below the Z pad li, so it keeps li.3 in the diagonal only 0.06 um to the right of the pad li, and its contact stands 0.09 um from INVB instead of licon.11 (0.065 um).

Z crosses VPWR at the left end of its li1 above the strap, so that the VPWR piece between the two crossings holds two rail mcon. Right of the X crossing the strip would hold one mcon (x = 4.285 um), so the strip ends at the X crossing. The right VPWR column runs through under the rail from row to row and is tied to the rail by two mcon under a met1 tab in each row (x = 4.13 to 4.38 um, y = 1.79 um to the rail, and its mirror).

No met1 of the cell lies over an input pad. The B1 crossing at x = 1.61 um lies beside the upper Z met1, too near for the router's via, so the pin keeps one.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 1.15, 1.19
   * - A2
     - li1
     - 0.69, 4.25
   * - B1
     - li1
     - 2.07, 4.25
   * - B2
     - li1
     - 2.53 and 2.99 at y = 4.25
   * - X
     - li1 and met1
     - 3.45 and 3.91 at y = 0.51
   * - VGND, VPWR
     - met1 rails
     -

Apart from the rails and the VPWR pieces, li1 keeps 0.165 um, poly 0.36 um, met1 0.22 um, diffusion 0.185 um and npc 0.32 um from the sides. The cut counter finds 42 nodes, each with two cuts or more.

The cell is 10 sites, 4.60 by 5.44 um or 25.024 um2 (figure ``twinsite__a22o_aoi_4.area_um2`` of ``signoff run signoff/twinsite.toml``), 1.43 times the kit's sky130_fd_sc_hd__a22o_4 (6.44 by 2.72 um, 17.52 um2) and 1.43 times twinsite__a22o_aoi_2 (17.517 um2). Two twinsite__a22o_aoi_2 would take 35.03 um2. The kit's a22o_4 is 1.75 times its a22o_2, and this cell 1.43 times the _2 cell, because its five gate pads are as many as the _2 cell's and the second AOI finger of each device shares its line.

twinsite__a22o_nand_4
---------------------

X = (A1 & A2) | (B1 & B2) as NAND(A1, A2) and NAND(B1, B2), named na and nb, into a NAND2, sized as twinsite__a22o_nand_2 is to sky130_fd_sc_hd__a22o_2 but here to sky130_fd_sc_hd__a22o_4. The cell is drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

The kit's a22o_4 has an AOI stage with two fingers of each logical device (0.65 um nfet_01v8, 1.0 um pfet_01v8_hvt) and an inverter of four fingers of each. The stages of this cell follow from it as below. A stack of two 0.65 um nfets in series pulls down about as one nfet of 0.325 um. The four stacks of twinsite__a22o_nand_2 give 4 x 0.325 = 1.3 um, the two 0.65 um fingers of the a22o_2 inverter. The a22o_4 inverter has 4 x 0.65 = 2.6 um, which needs 2.6 / 0.325 = 8 stacks, four in each row. Each stack holds one na and one nb nfet, so each input of the output stage drives eight nfets. With one input low, the pull-up of a NAND2 is that input's pfets alone. Two 1.0 um pfets per input match the two of the a22o_2 inverter, and four match the four of the a22o_4 inverter, two in each row.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - matches
   * - NAND(A1, A2) and NAND(B1, B2)
     - per input two 0.65 um nfets and two 1.0 um pfets, one of each in each row
     - the input load of the kit's a22o_4, 0.495 um2 of gate per input (ANTENNAGATEAREA in the LEF)
   * - NAND(na, nb)
     - eight stacks of two 0.65 um nfets, four in each row, and four 1.0 um pfets per input, two in each row
     - the 2.6 um pull-down and the 4.0 um pull-up of the kit's four-finger inverter

The cell holds 24 nfets and 16 pfets, against the 24 devices of the kit's a22o_4. No finger is split.

NAND(A) stands at the left and NAND(B) at the right, and each has one line per input through both rows, so a first stage has one finger of each device in each row. The output stage between them has eight lines through both rows, named L1 to L8 from the left, with the gate nets na, nb, nb, na, na, nb, nb, na. Its four stacks in each row share X between L2 and L3 and between L6 and L7, and VGND with each other and with the first stages. Only L1 to L4 cross p diffusion, which gives two pfets per input in each row. The gates have their left edges at x = 0.51 (A2), 1.25 (A1), 1.75, 2.49, 2.94, 3.39, 3.90, 4.27, 4.72, 5.14 (L1 to L8), 5.96 (B1) and 6.41 um (B2) after centring in the sites.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower and upper
     - na, A2, s, A1, VGND, L1, s, L2, X, L3, s, L4, VGND, L5, s, L6, X, L7, s, L8, VGND, B1, s, B2, nb
     - VPWR, A2, na, A1, VPWR, L1, X, L2, VPWR, L3, X, L4, VPWR, and apart from it VPWR, B1, nb, B2, VPWR

The series nodes (s) are separate nets in each row and stack. na and nb each have an n terminal at their end of the cell and a p terminal between their two inputs, in both rows.

All na pads lie in the lower gap and all nb pads in the upper one, so that each set is joined on li1 along its gap. L2 and L3, L4 and L5, and L6 and L7 are bridged by one pad each, which ``device::place`` widens under the second line. L1 and L8 have a pad each. The input pads alternate between the gaps.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - A2 0.38 to 1.03, L1 1.62 to 2.27, L4 and L5 3.39 to 4.05, L8 5.09 to 5.74, B2 6.33 to 6.98
     - A1, L2, L3, L6, L7, B1
   * - upper
     - A1 0.88 to 1.53, L2 and L3 2.44 to 3.09, L6 and L7 4.27 to 4.92, B1 5.51 to 6.16
     - A2, L1, L4, L5, L8, B2

The arrangements below were sized with ``device::place`` at the relaxed values. Widths are the chain that the placement needs, before rounding up to sites. The enumeration in the fourth row was run by a probe outside the project.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - the first stages at the ends with one finger per row, p diffusion under L1 to L4, na pads in the lower gap and nb pads in the upper one (drawn)
     - 7.22
     - 16
     -
   * - the same with p diffusion under L5 to L8
     - 7.22
     - 16
     - NAND(B) shares the VPWR terminal instead of NAND(A)
   * - the same with p diffusion under L1, L2, L7 and L8, so that both first stages share a VPWR terminal
     - 7.25
     - 16
     - X crosses VPWR at its p column between L1 and L2 or between L7 and L8, and either crossing leaves a VPWR strip piece with one rail mcon (between A1 and L1, or between L8 and B1)
   * - every assignment of the twelve lines to pads in either gap, with and without the bridges, for each of the 16 orders of the output stacks (128,000 for each of the three p arrangements above)
     - 7.22 to 11.06
     - 16 to 25
     - 160 fit 16 sites (80 with p under L1, L2, L7 and L8), none fits 15
   * - the arrangement of twinsite__a22o_nand_2: NAND(A) in the lower row and NAND(B) in the upper one on lines of their own row, two fingers of each device in the row, staggered, the output stage to their right
     - 7.49
     - 17
     - lines of one row can only be padded in that row's gap, so each first stage puts three pads in it

The lower gap sets the width. From the left side it holds the A2 pad at its least distance from the side, the A1 line, the L1 pad, the L2 and L3 lines at the contacted pitch, the bridged L4 and L5 pad, the L6 and L7 lines at the contacted pitch, the L8 pad, the B1 line, and the B2 pad at its least distance from the right side: 0.31 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.22 + 0.15 + 0.30 + 0.15 + 0.30 + 0.66 + 0.22 + 0.15 + 0.30 + 0.15 + 0.22 + 0.65 + 0.22 + 0.15 + 0.22 + 0.65 + 0.31 = 7.22 um. The bridged pad is 0.66 um wide because L5 keeps poly.4 from the end of the p diffusion after L4, 0.51 um from L4. Fifteen sites give 6.90 um, so the cell is 16 sites wide.

Six of the nine pads serve one line each (A1, A2, B1, B2, L1 and L8). Such a pad with lines passing it on both sides in its gap holds those lines 1.24 um apart, where the contacted pitch would allow 0.90 um, and that cost sets the width. A bridged pad over two lines at the contacted pitch costs nothing beyond that pitch.

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion between A1 and L1, L4 and L5, and L8 and B1, two each
     - li1 down to the rail strip
   * - VPWR
     - p diffusion ends, between A1 and L1, and between L2 and L3, two each
     - li1 up to the rail pieces
   * - X
     - n diffusion between L2 and L3 and between L6 and L7, p diffusion between L1 and L2 and between L3 and L4, two each
     - a met1 bar along the n row through two mcon on each n contact, a climb at x = 3.115 to 3.365 um to a bar under VPWR over both p columns, two mcon on each; li1 crosses VPWR at x = 3.155 to 3.325 um
   * - na
     - n diffusion left end and p diffusion between A2 and A1, two each
     - li1 crosses VPWR at the p contact, x = 0.955 to 1.125 um; a met1 line along the left side (x = 0.115 to 0.255 um) joins the n contact to a bar over the p column; in the lower row the bar goes on to a drop onto the L1 pad
   * - nb
     - n diffusion right end and p diffusion between B1 and B2, two each
     - the same on the right, with the crossing at x = 6.175 to 6.345 um and the side line at x = 7.105 to 7.245 um; in the upper row the bar drops onto the right end of the L6 and L7 pad
   * - output pads
     - two in each pad
     - li1 along the lower gap from the L1 pad to the L8 pad (na), and along the upper gap from the L2 and L3 pad to the L6 and L7 pad (nb)
   * - A1, A2, B1, B2
     - two in the pad
     - li1 pin over the pad

The side lines of na and nb pass outside the A2 and B2 pads, and the drops land on output pads, so no met1 lies over an input pad. Each drop carries two mcon side by side on the pad's li1.

The na, X and nb crossings split the li1 under VPWR into four pieces, and each must hold two rail mcon of the sky130_fd_sc_hd grid. The na contact would sit at x = 0.87 um if centred between A2 and A1, where the piece left of it would end at 0.69 um and hold one mcon. The script therefore puts it at the least x that leaves the piece two (0.955 um), still licon.11 clear of A1, and it stops with an error where no such x exists. For the same reason X crosses only at its p column between L3 and L4, and the column between L1 and L2 is joined on met1 in each row.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 1.15 at y = 4.25
   * - A2
     - li1
     - 0.69 at y = 1.19
   * - B1
     - li1
     - 5.75 at y = 4.25
   * - B2
     - li1
     - 6.67 at y = 1.19
   * - X
     - li1 and met1
     - 2.99 and 4.83 at y = 0.51 and 4.93
   * - VGND, VPWR
     - met1 rails
     -

Each input pin has one track crossing, as in twinsite__a22o_nand_2. A via of the router's size on it keeps 0.29 um (A2, B2), 0.335 um (A1) and 0.41 um (B1) from the nearest met1 of the cell.

Apart from the rails and the VPWR pieces, li1 keeps 0.185 um, poly 0.38 um, met1 0.115 um, diffusion 0.205 um and npc 0.34 um from the sides. The cut counter finds 67 nodes, each with two cuts or more.

The cell is 16 sites, 7.36 by 5.44 um or 40.038 um2 (figure ``twinsite__a22o_nand_4.area_um2`` of ``signoff run signoff/twinsite.toml``), 2.29 times the kit's sky130_fd_sc_hd__a22o_4 (6.44 by 2.72 um, 17.52 um2), 1.45 times twinsite__a22o_nand_2 (27.526 um2) and 0.73 times two of them (55.05 um2).

a32o stage sizes
----------------

Device widths of the a32o cells follow the kit's sky130_fd_sc_hd__a32o_2 stage by stage, as those of the a22o cells follow the kit's a22o cells. The kit cell, as its SPICE netlist in the PDK gives it, is an a32oi stage of one finger per device (five nfet_01v8 of 0.65/0.15 um, five pfet_01v8_hvt of 1.0/0.15 um) into an inverter of two fingers of 0.65 and 1.0 um. Its inverter is the one of sky130_fd_sc_hd__a22o_2.

.. list-table::
   :header-rows: 1

   * - cell
     - stage
     - devices
     - reason
   * - twinsite__a32o_aoi_2
     - a32oi
     - the kit's, one finger per device: five 0.65 um nfets and five 1.0 um pfets
     - each input drives one 0.65 um nfet and one 1.0 um pfet, as in the kit cell, and Z has the kit's pull-down stacks and pull-up
   * -
     - inverter
     - two fingers of 0.65 and 1.0 um
     - the kit's output stage
   * - twinsite__a32o_nand_2
     - NAND(A1, A2, A3)
     - one 0.65 um nfet and one 1.0 um pfet per input, the nfets in a stack of three
     - the input load of the kit cell, and the stack of the kit's A pull-down
   * -
     - NAND(B1, B2)
     - one 0.65 um nfet and one 1.0 um pfet per input
     - the input load of the kit cell
   * -
     - NAND(na, nb)
     - two stacks of two 0.65 um nfets in each row, and one 1.0 um pfet per input in each row
     - the drive of the kit's inverter: a stack of two pulls down about as one nfet of 0.325 um, so the four stacks give the 1.3 um of its two nfets, and with one input low the pull-up is that input's two pfets, the 2.0 um of its two pfets

The output stage of twinsite__a32o_nand_2 is therefore that of twinsite__a22o_nand_2. Both cells are drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

twinsite__a32o_aoi_2
--------------------

X = (A1 & A2 & A3) | (B1 & B2) as the a32oi stage into an inverter. As in twinsite__a22o_aoi_2, the a32oi output is named Z and the node between the A and B pull-ups m.

The lower row holds the A stack and the three A pull-ups, the upper row the B stack, the two B pull-ups and both inverter fingers. No line reaches the other row. Seven lines have their left edges at x = 0.57 (B1), 0.86 (A1), 1.33 (B2), 1.62 (A2), 2.22 (A3), 2.51 (INV) and 2.96 um (INVB) after centring in the sites.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower
     - Z, A1, n1, A2, n2, A3, VGND
     - m, A1, VPWR, A2, m, A3, VPWR
   * - upper
     - Z, B1, nb, B2, VGND, INV, X, INVB, VGND
     - Z, B1, m, B2, Z, and apart from it VPWR, INV, X, INVB, VPWR

The B pull-up pair ends on Z at both ends, and the inverter needs VPWR beside it, so the upper p diffusion breaks between B2 and INV. The n diffusion runs on, with a VGND terminal that B2 and INV share.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - A1 0.44 to 1.09, A2 1.33 to 1.98, A3 2.22 to 2.87
     - none
   * - upper
     - B1 0.44 to 1.09, B2 1.33 to 1.98, Z 2.46 to 3.11 under INV and INVB
     - none

Six gate nets need a pad of 0.65 um: the five inputs and Z, whose pad bridges the two inverter lines. Four pads in one gap need 0.31 + 4 x 0.65 + 3 x 0.24 + 0.31 = 3.94 um, so each gap holds three, which need 0.31 + 3 x 0.65 + 2 x 0.24 + 0.31 = 3.05 um. Seven sites give 3.22 um. The 0.17 um left is less than the 0.35 um that a line passing a gap between two pads adds (poly.2 on both sides and the line, less the 0.24 um of two pads side by side), so a cell of seven sites would have no line that passes a gap. Each row would then hold three pad groups on lines of its own, and the lines of the two rows would keep 0.14 um apart in x where their ends face each other across VPWR. A probe outside the project sized every such cell with ``device::place``: each split of the five a32oi lines between the rows with the inverter pair in one of them, each order of each row's lines with the pitch that its diffusion needs (0.45 um where n and p share a terminal, 0.99 um across a p break and 1.03 um across an n break), and each interleaving of the two rows, 283,920 placements in all. The least needs 3.26 um, so none fits seven sites.

The drawn arrangement needs 3.42 um, which eight sites (3.68 um) hold. The upper gap starts with the B1 pad at its least distance from the side, with B1 at its end contact, and the lower gap the same with A1 one facing distance (0.29 um) right of B1. The A2 and A3 pads follow at 0.24 um, INV faces A3 0.29 um to its right, and INVB follows at the contacted pitch with its end contact and half of difftap.3: 0.31 + 0.65 + 0.24 + 0.65 + 0.24 + 0.29 + 0.45 + 0.15 + 0.305 + 0.135 = 3.42 um.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - A part in the lower row, B part and inverter in the upper row (drawn)
     - 3.42
     - 8
     -
   * - the same with the rows swapped
     - 3.42
     - 8
     - the drawn cell upside down
   * - A part and inverter in the lower row, A3 padded in the upper gap
     - 3.58
     - 8
     - A3 runs through the upper row, which can have no diffusion there
   * - A part and inverter in the lower row, the inverter padded in the upper gap, as in twinsite__a22o_aoi_2
     - 4.00
     - 9
     - the inverter lines pass the lower gap after three pads
   * - every arrangement without a line that passes a gap (probe, 283,920 placements)
     - 3.26 to 5.89
     - 8 to 13
     - none fits 7 sites

.. list-table::
   :header-rows: 1

   * - node
     - cuts
     - wiring
   * - VGND
     - lower n right end, upper n between B2 and INV and at the right end, two each
     - li1 to the rail strips
   * - VPWR
     - lower p between A1 and A2 and at the right end, upper p after the break and at the right end, two each
     - li1 up to the rail piece
   * - m
     - lower p left end and between A2 and A3, upper p between B1 and B2, two each
     - li1 strap along the bottom of the lower p diffusion; one column from the upper contact through VPWR down to the strap, at x = 0.785 to 0.955 um
   * - Z
     - n left end of each row, upper p both ends of the B pair, two each
     - li1 strap along the gap side of the upper p diffusion, over the break to a drop onto the Z pad (x = 2.375 to 2.545 um); li1 crosses VPWR at x = 0.18 to 0.35 um into the lower p row; each n end joins the crossing on met1 along the left side
   * - X
     - upper n and p between INV and INVB, two each
     - met1 from the n contact over the Z pad to the p column, two mcon at each end
   * - A1, A2, A3, B1, B2
     - two in the gate pad
     - li1 pin over the pad

In the lower row the VPWR contact between A1 and A2 lies above the m strap. In the upper row the Z strap runs under the m contact and under the VPWR contact after the break, which take licon.5c in x because the strap leaves them 0.63 um of p diffusion. The least pitch across the break is therefore 1.01 um, where full-height contacts would allow 0.99 um. In the drawn cell INV stands 1.18 um from B2, held by the facing distance from A3.

The Z n contacts are closed in by the A1 and B1 pads in the gap beside them, so each reaches the crossing on met1: two mcon side by side on its li1, which reaches to 0.145 um from the side, a met1 line at x = 0.075 to 0.215 um, half of m1.2 from the side and left of the pads, and two mcon stacked on the crossing, 0.17 um of li1 wide, at y = 1.71 to 2.26 um in the lower row and the mirror of it in the upper one. The Z and m crossings stand 0.435 um apart, so the li1 under VPWR is one piece from x = 1.135 um to the right side, with five rail mcon, and none lies left of it.

The X n contact lies under the Z pad. The upper row's right end contact moves from 3.175 to 3.20 um, past licon.11 from INVB, so that the VGND li1 over it keeps li.3 in the diagonal from the Z pad li1, and the X li1 between them is 0.55 um wide (x = 2.47 to 3.02 um) for its two mcon.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 0.69 at y = 1.19
   * - A2
     - li1
     - 1.61 at y = 1.19
   * - A3
     - li1
     - 2.53 at y = 1.19
   * - B1
     - li1
     - 0.69 at y = 4.25
   * - B2
     - li1
     - 1.61 at y = 4.25
   * - X
     - li1 and met1
     - 2.53 and 2.99 at y = 4.93
   * - VGND, VPWR
     - met1 rails
     -

No met1 of the cell lies over an input pad. A via of the router's size on an input's crossing keeps 0.355 um (A1, B1), 0.76 um (B2), 0.81 um (A2) and 1.69 um (A3) from the nearest met1 of the cell.

Apart from the rails and the VPWR piece, li1 keeps 0.145 um, poly 0.44 um, met1 0.075 um, diffusion 0.265 um and npc 0.40 um from the sides. The cut counter of ``make checks`` finds 31 nodes, each with two cuts or more. The kit's sky130_fd_sc_hd__a32o_2, counted in the same run, has 22 nodes, of which 12 have two cuts or more, and one X terminal with one cut and room for two.

A probe outside the project solved the operating point of each of the 32 input states on the netlist that ``signoff extract`` wrote, in ngspice with the tt models at 1.8 V, and X took the function's value in every state, 0 V or 1.8 V to the printed 0.1 mV.

The cell is 8 sites, 3.68 by 5.44 um or 20.019 um2 (figure ``twinsite__a32o_aoi_2.area_um2`` of ``signoff run signoff/twinsite.toml --only drc,lvs,lef,abutment,original,pex``), 1.78 times the kit's sky130_fd_sc_hd__a32o_2 (4.14 by 2.72 um, 11.26 um2) and 1.14 times twinsite__a22o_aoi_2 (17.517 um2).

twinsite__a32o_nand_2
---------------------

X = (A1 & A2 & A3) | (B1 & B2) as NAND(A1, A2, A3) and NAND(B1, B2), named na and nb, into a NAND2. The cell follows twinsite__a22o_nand_2 with a third line in NAND(A).

The first stages stand at the left, NAND(A) in the lower row and NAND(B) in the upper one, their lines staggered by the 0.14 um that facing lines keep. The output stage has four lines through both rows in the order nb, na, na, nb, named L1 to L4, and only L1 and L2 cross p diffusion. The na pair is bridged by one pad in the lower gap, and the nb lines have a pad each in the upper gap, joined on li1 across L2 and L3. The gates have their left edges at x = 0.575 (A1), 0.865 (B1), 1.335 (A2), 1.625 (B2), 2.225 (A3), 3.095, 3.545, 4.055 and 4.425 um (L1 to L4) after centring in the sites.

.. list-table::
   :header-rows: 1

   * - row
     - n diffusion
     - p diffusion
   * - lower
     - na, A1, s, A2, s, A3, VGND, nb, s, na, X, na, s, nb, VGND
     - na, A1, VPWR, A2, na, A3, VPWR, nb, X, na, VPWR
   * - upper
     - nb, B1, s, B2, VGND, nb, s, na, X, na, s, nb, VGND
     - VPWR, B1, nb, B2, VPWR, nb, X, na, VPWR

The three parallel pfets of NAND(A) alternate between na and VPWR, so the lower p diffusion ends on na at the left and on VPWR next to L1, where the output stage shares it.

.. list-table::
   :header-rows: 1

   * - gap
     - pads, poly x (um)
     - lines that pass
   * - lower
     - A1 0.445 to 1.095, A2 1.335 to 1.985, A3 2.225 to 2.875, L2 and L3 3.545 to 4.205
     - L1, L4
   * - upper
     - B1 0.445 to 1.095, B2 1.335 to 1.985, L1 2.595 to 3.245, L4 4.425 to 5.075
     - L2, L3

Eight gate nets need pads, one more than in twinsite__a22o_nand_2, and the lower gap sets the width. From the left side it holds the A1 pad at its least distance from the side, the A2 and A3 pads 0.24 um apart, and L1 poly.2 past the A3 pad, so L1 starts at 0.31 + 3 x 0.65 + 2 x 0.24 + 0.22 = 2.96 um. L2 follows at the contacted pitch, L3 0.51 um after L2, because it keeps poly.4 from the end of the p diffusion, and in the upper gap the L4 pad follows L3 at poly.2 and ends its least distance from the right side: 2.96 + 0.45 + 0.51 + 0.15 + 0.22 + 0.65 + 0.31 = 5.25 um. Eleven sites give 5.06 um, so the cell is 12 sites wide.

The arrangements below were sized with ``device::place`` at the relaxed values by a probe outside the project. Widths are the chain that the placement needs, before rounding up to sites.

.. list-table::
   :header-rows: 1

   * - arrangement
     - width (um)
     - sites
     - remark
   * - the first stages at the left, L1 and L4 padded in the upper gap and the L2 and L3 pad in the lower gap (drawn)
     - 5.25
     - 12
     - the same in any of four interleavings of the A and B lines
   * - the same with L1 and the L2 and L3 pad in the upper gap and L4 in the lower gap
     - 5.25
     - 12
     - the two nb pads in different gaps
   * - NAND(A) at one end and NAND(B) at the other
     - 6.51 to 7.87
     - 15 to 18
     - each first stage puts its lines beside the output stage instead of beside the other first stage
   * - the first stages at the left in each of the ten interleavings of their lines, or at the two ends, each output pad in either gap, the na pair bridged or padded on its own (336 placements)
     - 5.25 to 7.87
     - 12 to 18
     - 32 fit 12 sites, none fits 11

.. list-table::
   :header-rows: 1

   * - node
     - cuts in each row
     - wiring
   * - VGND
     - n diffusion between A3 and L1 in the lower row, between B2 and L1 in the upper row, and at the right end of both, two each
     - li1 down to the rail strip
   * - VPWR
     - lower p between A1 and A2, between A3 and L1 and after L2; upper p at the left end, between B2 and L1 and after L2; two each
     - li1 up to the rail pieces
   * - na
     - lower n left end, lower p left end and between A2 and A3, two each
     - li1 strap along the bottom of the lower p diffusion; a met1 line along the left side (x = 0.075 to 0.215 um) from the n end to the p end, and a met1 bar along the n row to a line at x = 3.105 to 3.245 um, which lands on a li1 stub in the lower gap that runs over L1 from li.3 past the A3 pad to the L2 and L3 pad
   * - nb
     - upper n left end and upper p between B1 and B2, two each
     - a met1 line between the B1 and B2 pads (x = 1.145 to 1.285 um) from the n end to the p contact; li1 strap along the gap side of the upper p diffusion to a drop onto the L1 pad (x = 2.96 to 3.13 um), and li1 along the upper gap from the L1 pad to the L4 pad
   * - X
     - n diffusion between L2 and L3, p diffusion between L1 and L2, two each
     - p columns of both rows crossing VPWR straight on li1 at x = 3.31 to 3.48 um; in each row the n contact joins the p column on met1 round the end of the na line
   * - A1, A2, A3, B1, B2
     - two in the gate pad
     - li1 pin over the pad

The na strap ends at the contact between A2 and A3, so the X p contacts take the full height of the diffusion and carry the two stacked mcon of the met1 join, as in twinsite__a22o_nand_2. The na n end and p end stand at the same x, left of the A1 pad, and the li1 of the n end reaches to 0.145 um from the side for its two mcon. The VPWR contact between A1 and A2 lies above the na strap, and the one between B2 and L1 above the nb strap.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - A1
     - li1
     - 0.69 at y = 1.19
   * - A2
     - li1
     - 1.61 at y = 1.19
   * - A3
     - li1
     - 2.53 at y = 1.19
   * - B1
     - li1
     - 0.69 at y = 4.25
   * - B2
     - li1
     - 1.61 at y = 4.25
   * - X
     - li1 and met1
     - 3.91 at y = 0.51 and 4.93, and 3.45 at y = 1.87 to 3.57
   * - VGND, VPWR
     - met1 rails
     -

No met1 of the cell lies over an input pad. A via of the router's size on an input's crossing keeps 0.21 um (B2), 0.33 um (A1), 0.34 um (B1) and 0.385 um (A2, A3) from the nearest met1 of the cell.

Apart from the rails and the VPWR pieces, li1 keeps 0.145 um, poly 0.445 um, met1 0.075 um, diffusion 0.27 um and npc 0.405 um from the sides. The cut counter of ``make checks`` finds 40 nodes, each with two cuts or more.

The probe that checked twinsite__a32o_aoi_2 solved the 32 input states of this cell in the same way, and X took the function's value in every state.

The cell is 12 sites, 5.52 by 5.44 um or 30.029 um2 (figure ``twinsite__a32o_nand_2.area_um2`` of ``signoff run signoff/twinsite.toml --only drc,lvs,lef,abutment,original,pex``), 2.67 times the kit's sky130_fd_sc_hd__a32o_2, 1.09 times twinsite__a22o_nand_2 (27.526 um2) and 1.50 times twinsite__a32o_aoi_2.

twinsite__tapvpwrvgnd_2
-----------------------

The well tap ties the n-well to VPWR under the middle rail and the substrate to VGND under both outer rails. It is the library's ``library.tap``, so signoff's drc places every row cell between two of them, and the block places it in the double rows (doc/block.rst). Its LEF says CLASS CORE WELLTAP, and its only pins are VGND and VPWR, as in the kit's sky130_fd_sc_hd__tapvpwrvgnd_1, because the wells are one net with the supplies. The schematic has those two ports and no device.

The cell is two sites wide, 0.92 by 5.44 um = 5.005 um². One site cannot hold it. Two rail mcon at the relaxed ct.2 need 2 × 0.17 + 0.21 = 0.55 um, more than the 0.46 um site, and a tap diffusion that keeps half of difftap.3 (0.135 um) from each side and encloses a cut by licon.5a would be 0.46 - 0.27 = 0.19 um wide, too narrow for a cut with 0.05 um on each side.

The implants follow the bands of the kit's cells beside it. Their nsdm ends at 1.015 um and their psdm starts at 1.355 um or higher, so the tap's psdm stops at 0.975 um and the n tap's nsdm starts at 1.395 um, each nsd.1 or psd.1 (0.38 um) from the other kind's band. Below 0.19 um the tap carries nsdm, as the n rows beside it do.

.. list-table::
   :header-rows: 1

   * - tap
     - diffusion (um)
     - implant
     - cuts
   * - lower p tap
     - x 0.135 to 0.785, y 0.315 to 0.85
     - psdm 0.19 to 0.975
     - two psc side by side, 0.06 from the tap's sides in x and 0.18 in y
   * - n tap
     - x 0.135 to 0.785, y 1.52 to 3.92
     - nsdm 1.395 to 4.045
     - twelve nsc, two columns of six
   * - upper p tap
     - mirror of the lower one
     - psdm 4.465 to 5.25
     - two psc

The p taps keep difftap.11 (0.13 um) from the n-well and psd.5b from their psdm, which limits them to 0.535 um in y, and the n tap keeps nsd.5b from its nsdm. The tap cuts keep licon.5a all round (the rule licon.5a.tap of doc/rules.rst) and licon.7 in y. li1 covers each tap's cuts and joins the rail strip, whose two mcon on the sky130_fd_sc_hd grid tie it to the rail. Apart from the rails, li1 keeps 0.095 um from the sides and the tap diffusion 0.135 um.

The cut counter finds six nodes, each with two cuts or more: the two p taps (2 cuts each), the n tap (12), and the three rail strips (2 mcon each).

Its bench (benches/tap.sp) measures the current from VPWR to VGND at VDD on the extracted netlist, which must stay at or below 1 nA at tt, ss and ff. The two resistance rows of the specification, VPB to VPWR and VNB to VGND at most 1 kOhm, cannot be measured on the netlist that signoff extracts, which holds no node for either well. They stand in signoff/pending with the reason. signoff drc stands in for them, because it places every row cell between two of these taps: the fault ntap_cuts_removed, which removes the n tap's cuts, fails it on nwell.4 (an n-well with no metal-connected n tap) and LU.3 (p diffusion over 15 um from an n tap) in every cell. The cut counter also holds the tap's six nodes to the cut report. The fault tap_supplies_shorted joins the VGND and VPWR strips and fails lvs. The bench then has no netlist to run on, because the extraction refuses the layout, so its row errs.

twinsite__diode_2
-----------------

The antenna diode is one N+ diffusion in the substrate part of each row, and both are joined on li1 to the DIODE pin. The ports are DIODE, VGND, VNB, VPB and VPWR, in the order of the kit's sky130_fd_sc_hd__diode_2, and the LEF says CLASS CORE ANTENNACELL. The cell has no logic. The schematic holds one sky130_fd_pr__diode_pw2nd_05v5 per row from VNB to DIODE, written as the kit writes it (perimeter in pm, area in pm²), with the perimeter and area of that row's drawn diffusion, and lvs compares it with the extracted junctions.

The diode follows the PCell sky130_fd_pr__diode_pw2nd_05v5 of Source code for sky130.pcells.diodes in part. The cell takes from it the N+ diffusion (Magic type ``ndiode``), the nsdm that reaches 0.125 um past it, the areaid_diode marker over it, and the area and perimeter of the diffusion as the size of the device. The PCell's cut arrays are not taken, because they are filled at 0.17 um licon and 0.19 um mcon spacing, under the relaxed licon.2 and ct.2. Its met1 pad and the mcon under it are left out as well, so the pin is li1, and so is its P+ guard ring, because the taps of the row tie the substrate.

The cell is two sites wide, the width of the kit's diode_2, and measures 0.92 by 5.44 um = 5.005 um² (figure ``twinsite__diode_2.area_um2`` of ``signoff run signoff/twinsite.toml``).

Each diffusion keeps half of difftap.3 (0.135 um) from the sides and from the row boundary under its VGND rail, so that it keeps difftap.3 from the diffusion of a cell beside it and of a mirrored row beyond the rail. Its top is set by the implant and not by the n-well. It lies nsd.5a below the nsdm band of the frame, at 0.89 um, which is 0.415 um from the n-well where difftap.9 asks for 0.34 um. The band must stay at 1.015 um, because the n-tap implant of twinsite__tapvpwrvgnd_2 and of the kit's tap starts 0.38 um above it.

.. list-table::
   :header-rows: 1

   * - junction
     - diffusion (um)
     - area (um²)
     - perimeter (um)
   * - lower row
     - x 0.135 to 0.785, y 0.135 to 0.89
     - 0.49075
     - 2.81
   * - upper row
     - x 0.135 to 0.785, y 4.55 to 5.305
     - 0.49075
     - 2.81
   * - both
     -
     - 0.9815
     - 5.62

The two junctions have 2.26 times the area (0.4347 um²) and 2.13 times the perimeter (2.64 um) of the kit's diode_2.

Each diffusion holds four ``ndiodec`` cuts, two by two at the relaxed licon.2, drawn by the contact procedure in redundant mode. The contact procedure gives ``ndiodec`` the cut, spacing and enclosure rules of ``ndc`` (licon.1, licon.2, licon.5a, licon.5c). The cuts enclose licon.5a in x and licon.5c in y. The region of the lower row's cuts starts licon.5c below 0.265 um, the lowest y at which li1 keeps li.3 from the VGND strip, so that the li1 over the cuts keeps that spacing. The upper row's cuts are centred in the mirror of that region and lie 5 nm below the exact mirror of the lower ones.

.. list-table::
   :header-rows: 1

   * - row
     - cuts, x (um)
     - cuts, y (um)
     - margin to the diffusion (um)
   * - lower
     - 0.195 to 0.365 and 0.555 to 0.725
     - 0.275 to 0.445 and 0.635 to 0.805
     - 0.06 in x, 0.14 below and 0.085 above
   * - upper
     - the same
     - 4.63 to 4.80 and 4.99 to 5.16
     - 0.06 in x, 0.08 below and 0.145 above

li1 covers the cuts of each row with li.5 in x (x = 0.105 to 0.815 um) and spans them in y, at least 0.19 um clear of the VGND strip. A li1 column at x = 0.18 to 0.35 um joins the two rows under the VPWR rail. It keeps li.3 from the left side, because the VPWR strip of a cell beside it runs up to that side. The cell draws no li1 under VPWR otherwise. A piece right of the crossing (x = 0.53 to 0.92 um) would connect to no device and would hold one mcon, because two sites leave no room for a second one beside the crossing, so it is left out. A right-hand neighbour's VPWR strip then ends at its own side, 0.57 um from the crossing.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - track crossing (um)
   * - DIODE
     - li1
     - 0.23 and 0.69 at y = 0.51 and 4.93
   * - VGND, VPWR
     - met1 rails
     -
   * - VNB
     - pwell
     -
   * - VPB
     - nwell
     -

The LEF is the one Magic writes, with the mcon cuts added as for every cell. CLASS CORE ANTENNACELL comes from the cell's ``LEFclass`` property. Magic computes ANTENNADIFFAREA 0.9815 um² on DIODE from the drawn junctions of both rows, and also writes ANTENNAGATEAREA 0.9815 um², as the kit's diode_2 carries both at 0.4347 um².

Apart from the rails, li1 keeps 0.105 um and the diffusion 0.135 um from the sides. The cell has no poly and no met1 other than the rails.

The cut counter finds four nodes: the two diffusions (4 cuts each) and the two VGND strips (2 mcon each). Its fraction of nodes with two cuts or more is 1.00, as in every other relaxed cell.

The diode has no logic, so its bench (benches/diode.sp) stands in for the logic and arcs checks. signoff runs it on the extracted netlist at tt, ss and ff. VGND and VNB are at 0 V, VPWR and VPB at VDD, and a voltage source drives DIODE. Two operating points give the forward current with DIODE at -0.5 V, half a volt below VNB, and the reverse current with DIODE at VDD. Both are printed as magnitudes. A transient then ramps DIODE from 0 to VDD in 1 ns and holds it there for 1 ns, and the capacitance is the charge that the source delivers over the 2.1 ns run divided by the swing of DIODE. The characteriser (char/pin.py) measures the DIODE capacitance of the Liberty files with the same ramp, as the mean of a rising and a falling one.

The netlist holds capacitors and the junction but no resistors, so the charge follows the ramp. With the kit's diode_2 the charge grows by 0.005% between the end of the ramp and the end of the run. The reverse leakage is left in the charge. At ss it is 5.08 pA, which over the whole run would give 1.1e-20 C against 1.7e-15 C, about 6e-6 of the charge. The reverse current includes the conductance that the gmin option of the sign-off configuration's [spice] table puts across each junction, 1e-15 S. At tt this is 1.8 fA of the kit's 3.27 fA (1.47 fA with gmin at 1e-18), and it counts twice in twinsite__diode_2, which has one junction in each row. At ss the junction current dominates.

The limits come from sky130_fd_sc_hd__diode_2, which is extracted with ``signoff extract`` and run through the same deck with the same models, options and corners. ``make kit-diode`` does this in one ngspice process at a time with one thread, and prints the figures and the limits at each corner. Given ``--cell twinsite__diode_2`` and the netlist that signoff extracted, it gives signoff's own figures for the cell to every printed digit. The run of 2026-12-20 gave the figures below, ff included.

.. list-table::
   :header-rows: 1

   * - corner
     - forward current
     - reverse current
     - capacitance
   * - tt
     - 5.0772 nA
     - 3.27254 fA
     - 0.965828 fF
   * - ss
     - 849.798 nA
     - 5.08041 pA
     - 1.07064 fF
   * - ff
     - 17.354 pA
     - 1.95008 fA
     - 0.8639 fF

The kit's figures differ by corner, so each of the first three rows of the specification is written once for each corner. The last three columns give the figures of twinsite__diode_2 from ``signoff run signoff/twinsite.toml --only spec`` at commit c9eb516. The ff limits come from ``make kit-diode`` on the same day.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit at tt
     - limit at ss
     - limit at ff
     - cell at tt
     - cell at ss
     - cell at ff
   * - diode_forward_current
     - forward current, at least the kit's
     - 5.0772 nA
     - 849.798 nA
     - 17.354 pA
     - 11.1161 nA
     - 1.82119 uA
     - 39.0238 pA
   * - diode_reverse_current
     - reverse current, at most 10 times the kit's
     - 32.7254 fA
     - 50.8041 pA
     - 19.5008 fA
     - 6.82401 fA
     - 10.8875 pA
     - 3.90017 fA
   * - diode_capacitance
     - capacitance, at most 3 times the kit's
     - 2.89748 fF
     - 3.21192 fF
     - 2.5917 fF
     - 1.85013 fF
     - 2.08495 fF
     - 1.62199 fF
   * - diode_capacitance_ratio
     - capacitance over the Liberty file's DIODE capacitance
     - 0.95 to 1.05
     - 0.95 to 1.05
     - 0.95 to 1.05
     - 1.0002
     - 1.0003
     - 1.0002

The ratio row holds the Liberty file of each corner to the extracted netlist, because the arcs check, which compares pin capacitances, does not run for a cell with a bench. The second bench, diode_liberty, runs the same deck, and its post script (benches/diode_ratio.py) reads the capacitance from the run and the DIODE capacitance of twinsite__diode_2 from the corner's Liberty file, and prints their ratio. A missing file, cell, pin or capacitance, or a line of the Liberty file that it cannot read, makes the script fail. The deck runs in its own bench, so a Liberty file without the cell fails only the ratio row. The fault diode_kit_capacitance makes the Liberty writer give the DIODE pin the kit's 0.878 fF. On a copy of the project with that change, ``make views`` and the spec check gave ratios of 2.12 at tt and 2.38 at ss, and the row failed.

The deck was checked with a linear stand-in for the cell, 1 TOhm from DIODE to VNB and 2 fF from DIODE to VGND. It gave 0.5 pA forward, 1.8 pA reverse and 2 fF, the values that its elements give. The unit tests also run the post script at both edges of the ratio band and just past them, and on missing or garbled runs and Liberty files. For the kit's Liberty file at tt it reads 0.878 fF.
