# OpenROAD 26Q2 takes followpins from every row, the double rows too, and
# would put VDD on the single rows' shared VGND rails; the twinsite rows sit
# out pdngen and come back in rows_back.tcl
set ::twinsite_rows {}
foreach row [[ord::get_db_block] getRows] {
    set site [$row getSite]
    if {[$site getName] eq "twinsite"} {
        lappend ::twinsite_rows [list [$row getName] $site {*}[$row getOrigin] [$row getOrient] \
            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }
}
