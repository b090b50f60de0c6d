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

``frame::rows`` computes the rows of a rule set from the rule table. Poly ends half of poly.2 from the rail side, and the n diffusion starts poly.8 above that. The gate cut lies licon.14 above the n diffusion, psdm starts licon.9 above the cut, and the p diffusion starts psd.5a above psdm but never less than 0.615 um above the n diffusion. At the relaxed values each step is exactly met, so the gap of 0.615 um holds one row of gate cuts and nothing more (design review R9).

The rail mcon are placed by the frame and never by the contact procedure. A kit cell in the row above or below shares the VGND rail, and its mcon lie on the same 0.46 um grid, so the cuts of both cells coincide. A centred array would leave cuts that merge with the kit's into shapes wider than 0.17 um.

Implants and hvtp are written through Magic's mask hints as full-width rectangles, because the implants that Magic grows from diffusion alone stop short of the cell's sides.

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

In each gap, items keep poly.2 from each other, and a pad holds its own line. A pad's left edge lies at least npc.2 plus the 0.1 um that Magic grows npc round a poly cut, less licon.8, from the side (0.31 um). Lines of the lower and of the upper row alone end poly.8 past their p diffusion, 0.17 um apart across VPWR, so where such lines face each other they keep 0.14 um apart in x, which makes poly.2 in the diagonal. A cell script gives the order of its lines, takes the placement, computes the sites that it needs and centres it.

The router reaches a li1 pin through an mcon and a met1 pad of its own, dropped on a track crossing of the pin. In the a22o cells and in twinsite__a22oi_4 no met1 of the cell lies over an input pad other than its own pin's. twinsite__a22oi_2 does not keep to this: its Y met1 strap (x = 0.875 to 1.175 um) crosses the B2 pad in the lower gap and the B1 pad in the upper one, and with a via pad of the router's size the nearest track crossings of B1 and B2 come within 0.04 um of the strap, under m1.2. The router still reached both pins in the block (signoff routed passes), from crossings off the pads' middle, but the cell gives it less room than the others. A first drawing of the a22o cells ran Z and na over the A pads on met1, and the block's global route stopped with "No access point" for those pins.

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

a22o stage sizes
----------------

Device widths of the a22o cells follow the kit's sky130_fd_sc_hd__a22o_2 stage by stage (design review S1), so that input load and drive match the kit cell and the study books only the layout's cost.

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

Both cells are drawn at the relaxed rules with the contact procedure in redundant mode. Every node has two cuts or more, and no call needed a ``-single`` reason.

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

Its bench (benches/tap.sp) measures the current from VPWR to VGND at VDD on the extracted netlist, which must stay at or below 1 nA at tt and ss. The two resistance rows of the specification, VPB to VPWR and VNB to VGND at most 1 kOhm, cannot be measured on the netlist that signoff extracts, which holds no node for either well. They stand in signoff/pending with the reason. signoff drc stands in for them, because it places every row cell between two of these taps: the fault ntap_cuts_removed, which removes the n tap's cuts, fails it on nwell.4 (an n-well with no metal-connected n tap) and LU.3 (p diffusion over 15 um from an n tap) in every cell. The cut counter also holds the tap's six nodes to the cut report. The fault tap_supplies_shorted joins the VGND and VPWR strips and fails lvs. The bench then has no netlist to run on, because the extraction refuses the layout, so its row errs.
