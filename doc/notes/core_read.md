# Core read bench

benches/core_read.sp reads the drawn core alone. Word lines 0 and 15 come from buf_4 cells, about as strong as the row decoder's driver, pre_n from a buf_6, and the other word lines are held low through buf_2 cells. Every bitline pair carries its sense amplifier, held in reset, and its disabled write driver. Row 0 stores 0 in even columns and 1 in odd ones and row 15 the reverse, so each read pulls BL down in eight columns and BLB in the others. Three 6 ns cycles read row 15, row 0 and row 15 again, the last two after only 3 ns of precharge.

split_ns is the time from the selected word line at 50% to a 100 mV split on the slowest column, the worse of the reads. It is printed only when every column split the right way within its own word-line pulse, stayed split by more than VDD/2 until the word line fell, and recovered in precharge. The project row core_split_time holds it to 0.1 ns, half the earliest delay from the word line to SAE, and the extraction gives 0.009 to 0.065 ns (slown_cold).

## Design failures

- Time step. A bitline falls about 0.25 V per 20 ps at tt, so with a 20 ps largest step the 100 mV crossing fell between samples and the interpolated time was about 3% out. The deck now limits the step to 5 ps, which moved the figure by 0.1 to 0.3% against 2 ps.
- Column that never splits. A `when` measure with `td` only sets where the search starts, so a column with a disconnected cell found its first 100 mV crossing in the next cycle's read. Each crossing must now fall before its own word line falls, and every measure starts from -1, because a failed measure keeps its old value.
