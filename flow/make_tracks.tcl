# The platform's tracks miss the cells' pin grid. Metal1 to Metal5 get the site's 0.48 um in x
# and a ninth of the row height (0.42 um) in y, counted from the first row's origin.
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
lassign [[lindex [$block getRows] 0] getOrigin] row_x row_y
set x_pitch 0.48
set y_pitch 0.42
set x_offset [expr {fmod(double($row_x) / $micron, $x_pitch)}]
set y_offset [expr {fmod(double($row_y) / $micron, $y_pitch)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
