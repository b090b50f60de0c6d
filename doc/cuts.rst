Cut counter
===========

checks/cuts.py counts the contact cuts of every node of a cell from its GDS, with klayout, and judges whether a node with one cut had room for two. It reads nothing from the layout generator, so the claim that every node with room has two cuts does not rest on the contact procedure. It runs on every cell of cells/cells.tsv and on the kit's sky130_fd_sc_hd__a22oi_2, sky130_fd_sc_hd__a22oi_4, sky130_fd_sc_hd__a22o_2, sky130_fd_sc_hd__a22o_4, sky130_fd_sc_hd__o22ai_2, sky130_fd_sc_hd__a32oi_2 and sky130_fd_sc_hd__a32o_2, read from the kit's GDS, so that the comparison has the kit's fraction measured in the same way.

Nodes
-----

A node is a contact between two conductors at one place. Cuts with the same lower piece and the same upper shape form one node.

.. list-table::
   :header-rows: 1

   * - kind
     - cut
     - lower piece
     - upper shape
   * - diff
     - licon
     - one terminal, a connected piece of diff less poly
     - li1
   * - tap
     - licon
     - one tap shape
     - li1
   * - poly
     - licon
     - a connected piece of poly outside diff and tap
     - li1
   * - li1
     - mcon
     - one li1 shape
     - met1

A node is named by the label of its net where the net has one (li1 and met1 labels, with nets joined through every cut), and by its kind otherwise. Its place is the centre of its cuts in um. A licon on a gate, a cut that is not one 0.17 um square, a cut on no lower piece or under no upper shape, and a cut that crosses the edge of its piece are errors. Because nodes are formed from cuts, a cell with diff, tap or poly and no licon shape, or with li1 under met1 and no mcon shape, is also an error, and the message names the missing layer.

Room
----

The room of a node is computed from its lower conductor, not from the li1 or met1 drawn over it, so a terminal with li1 drawn round one cut is still judged by its diffusion. A cut centre may lie where all of the following hold, at a given rule set:

.. list-table::
   :header-rows: 1

   * - kind
     - enclosure by the lower conductor
     - keeps away from
   * - diff
     - licon.5a all round and licon.5c on two opposite sides, from the whole diffusion shape, which runs on under the gates
     - gates by licon.11 (licon.11sc for gates inside areaid.sc), other nets' li1 by li.3
   * - tap
     - licon.5a all round and licon.7 on two opposite sides
     - other nets' li1 by li.3
   * - poly
     - licon.8 all round and licon.8a on two opposite sides, from the whole poly shape
     - diff and tap by licon.14, psdm by licon.9, other nets' li1 by li.3
   * - li1
     - ct.4
     - other nets' met1 by m1.4 plus m1.2

The centre must also lie on the node's own lower piece. Cuts are 0.17 um squares on the 5 nm grid, so their centres lie on it too. A node has room for two where two such centres lie at least one cut size plus the cut spacing (licon.2 or ct.2) apart in x or in y.

Room is counted at the cell's own rule set and at the kit's. A miss is a node with one cut and room for two at its own rule set. A node with one cut and room for two at the kit's rules only is counted as kit only. The fraction is the nodes with two cuts or more over all nodes.

Spacing is measured as the kit's decks measure it, by the Euclidean distance, so a cut set diagonally off another shape's corner is held to the spacing along the diagonal and not to the larger of the x and y gaps. The cut is taken as its 0.17 um square grown by the upper conductor's enclosure (m1.4 for met1, none for li1). Every 5 nm grid point that meets the enclosures and lies on the piece is tried as a centre, and it is dropped where the squared distance from the grown cut to another shape, in whole nm, is less than the square of the spacing. A cut exactly at the spacing is therefore allowed, and one 5 nm closer is not. Enclosures are still measured in x and in y. A shape that is not rectilinear on a layer that the counter measures is an error.

The counter does not place two cuts diagonally, so a second cut that fits only diagonally is not seen and less room can be found than the rules give. It takes the upper conductor's enclosure all round and not on one of two adjacent sides (li.5, m1.5), which can find more room than the rules give where another net's li1 or met1 is close. Such a miss is mended or listed like any other.

Judging
-------

Relaxed cells are judged. A miss in a relaxed cell fails unless signoff/pending lists it as ``cuts:CELL:NODE/X,Y`` with a reason, and a row that matches no miss of a judged cell is an error. Min cells and the kit's cells are counted and printed as not judged.

Node counts
-----------

A node that has lost all of its cuts is not seen at all, so it cannot be a miss. Every counted cell, the kit's included, is therefore held to the node count of its row in the committed cut report (reports/cuts.md). A cell whose count differs fails, and the message gives both counts. A cell with no row fails as well, because without a row it would have no count to be held to. A missing report, or one whose table cannot be read, is an error.

The report is remade with ``make report`` after an intended change of node count and after a cell is added, from a clean tree, because it names the commit it was made at. The comparison finds only nodes lost after the report was made, so the first count of a new cell should be checked against its layout before the report is committed. When the counter writes the report (``--report``), it does not compare, and it says so.

A check from the GDS alone, such as li1 over a terminal or poly pad with no cut under it, is not made. It fails on correct cells, where series nodes of a stack and poly ends under the rails have li1 over them and no cut.

Result
------

.. list-table::
   :header-rows: 1

   * - last line
     - exit
   * - ``cut counter: clean, N cells judged, M not judged``
     - 0
   * - ``cut counter: K misses not listed in signoff/pending``
     - 1
   * - ``cut counter: N node counts not as in reports/cuts.md``
     - 1
   * - ``cut counter: K misses not listed in signoff/pending, N node counts not as in reports/cuts.md``
     - 1
   * - ``cut counter: error:`` and the reason
     - 2

``make checks`` runs the counter before the relaxed deck and writes build/checks/cuts.txt. ``make report`` writes reports/cuts.md from a clean tree and names the commit it was made at. Its own output goes to build/checks/report.txt, so that the next ``make checks`` compares the node counts with the new report.

Tests
-----

tests/test_cuts.py runs the counter on cases that tests/cases/cuts_cases.py writes from the rule table. For each limit (diffusion width, licon.11, li.3, poly width, licon.14, licon.9, tap width, li1 width, m1.2) a node is drawn at the relaxed limit, where it must be a miss, and one 5 nm step short of it, where it must count as kit only. A 0.65 um terminal between two gates with li1 drawn round one cut must be a miss. Two nodes of two and three cuts in both orders must give the least count of two, at the right node. A missing GDS, an unreadable one, a cell name not in the GDS, a rule missing from the table, a cut longer than 0.17 um and a bad pending row must fail.

Four keep-outs are also drawn at a corner: another net's li1 by li.3, a gate by licon.11, a gate inside areaid.sc by licon.11sc and another net's met1 by m1.2. The node is exactly two cuts wide, and the other shape's corner lies diagonally off its second cut's place, 3/5 of the spacing away in one axis and 4/5 in the other. At the relaxed spacing the node must be a miss, and 5 nm short of it, measured along the diagonal, it must count as kit only. Each case is drawn with the corner above and right of the node, turned half round so that the corner lies below and left, and mirrored about the diagonal so that the room runs in y. The licon.11sc cases are also made from copies of the rule table with 0.05 um and 0.065 um as its relaxed value. At a 190 nm spacing, a centre 189.01 nm from a shape must be dropped and one exactly 190 nm away must be kept. Another net's li1 with a 45 degree edge must fail.

A cell of two nets, each with a diffusion node of two licon and an li1 node of two mcon, is counted whole and in copies less some of its cuts. With both cuts of a licon node or of an mcon node removed, the count must fall from 4 to 3 and fail against the report. With one cut removed at four fixed places, the node must be a miss under its own name and place. The kit's sky130_fd_sc_hd__a22oi_2 less the two licon of its pmos drain at 1.10,1.83 um must give 25 nodes against 26. Reports of one node more and one fewer than counted must fail, as must a cell missing from the report, and a report without its table, with a short or repeated row, a count that is zero or not a number, or a row after the table. Cells with diff, tap or poly and no licon, and with li1 under met1 and no mcon, must fail naming the layer, while one licon and one mcon, or met1 that only touches li1, must pass.

The node list tests/cases/cuts_hand_a22oi_2.tsv of the kit's sky130_fd_sc_hd__a22oi_2 was made by reading each node of its layout from a dump of its shapes, without the counter. The counter must give the same nodes with the same counts (26 nodes, 12 with two cuts or more, fraction 0.46).
