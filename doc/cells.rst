Cells
=====

Frame
-----

Every cell spans two sky130_fd_sc_hd rows. The lower row is drawn upright and the upper row is its mirror about y = 2.72 um, so VGND lies on both outer rails and VPWR on the middle one. The frame is drawn by ``frame::build`` in layout/lib/frame.tcl, and the cell script adds devices, wiring and ports. All coordinates are integers in nm on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - feature
     - value (um)
   * - site
     - ``twinsite``, 0.46 by 5.44, CLASS CORE, SYMMETRY Y (lef/twinsite_site.lef)
   * - met1 rails
     - 0.48 wide, full width, VGND centred on y = 0 and 5.44, VPWR on y = 2.72
   * - li1 under VGND
     - full-width strip, y = -0.085 to 0.085 and 5.355 to 5.525
   * - mcon under VGND
     - x = 0.145 + 0.46 k to 0.315 + 0.46 k, as in sky130_fd_sc_hd
   * - li1 under VPWR
     - pieces between the crossings, each tied to the rail by mcon on the same x grid
   * - n diffusion
     - y = 0.235 to 0.885 (lower row)
   * - p diffusion
     - y = 1.500 to 2.500 (lower row)
   * - n to p gap
     - 0.615
   * - n-well
     - y = 1.305 to 4.135, 0.19 past each side
   * - nsdm
     - y = -0.19 to 1.015 and 4.425 to 5.63, full width
   * - psdm
     - y = 1.355 to 4.085, full width
   * - hvtp
     - y = 1.25 to 4.19, full width

The rail mcon are placed by the frame and never by the contact procedure. A kit cell in the row above or below shares the VGND rail, and its mcon lie on the same 0.46 um grid, so the cuts of both cells coincide. A centred array would leave cuts that merge with the kit's into shapes wider than 0.17 um.

Implants and hvtp are written through Magic's mask hints as full-width rectangles, because the implants that Magic grows from diffusion alone stop short of the cell's sides.

Poly ends 0.105 um from the top and bottom sides, as in the kit, so that poly of a mirrored row beyond the shared rail keeps 0.21 um. Apart from the rails, li1, met1 and poly keep at least half the spacing of the cell's rule set from each side, so that two abutted cells keep the full spacing. For a min cell that is half the kit's spacing. A relaxed cell must keep half the relaxed spacing (0.09 um for li1), and the relaxed deck must judge abutted pairs, mirrored ones too.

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

Planned cells
-------------

Device widths follow the kit's cell of the same function, stage by stage.

.. list-table::
   :header-rows: 1

   * - cell
     - first stage
     - output stage
   * - twinsite__a22oi_2
     - one kit finger per row (0.65 and 1.0 um)
     -
   * - twinsite__a22o_aoi_2
     - the kit's a22o_2 AOI, one finger per device (four 0.65 um nfets and four 1.0 um pfets), all in one row
     - the kit's inverter, two fingers of 0.65 and 1.0 um, one in each row
   * - twinsite__a22o_nand_2
     - two NAND2 with one 0.65 um nfet and one 1.0 um pfet per input, the input load of the kit's a22o_2
     - NAND2 with two 0.65 um nfets per input in each row, so that the series stack matches the kit inverter's pull-down, and one 1.0 um pfet per input in each row
