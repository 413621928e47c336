strike: a tile and a 6T cell (test case)
Xta bl0 bl1 bl2 bl3 bln0 bln1 bln2 bln3 wln0 wln1 vdd 0 tile2x4
X6a vdd vdd 0 vdd 0 cell6t
.end
