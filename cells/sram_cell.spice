.include sram_half.spice

.subckt sram_cell bl blb wl vdd vss
x0 bl wl q qb vdd vss sram_half
x1 blb wl qb q vdd vss sram_half
.ends
