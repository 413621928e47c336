hsnm: one cell (test case); a comment naming tile2x4 is no instance
* not a tile2x4
Xc bl bln wln vdd 0 cell12t
.end
