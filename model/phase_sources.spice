* phases and segment selects from bench sources through 1 k, in the runs without the sequencer
rld_a0 s_ld_a0 ld_a0 1k
rld_a1 s_ld_a1 ld_a1 1k
rld_a2 s_ld_a2 ld_a2 1k
rld_a3 s_ld_a3 ld_a3 1k
rld_b0 s_ld_b0 ld_b0 1k
rld_b1 s_ld_b1 ld_b1 1k
rld_b2 s_ld_b2 ld_b2 1k
rld_b3 s_ld_b3 ld_b3 1k
rrd_a s_rd_a rd_a 1k
rrd_b s_rd_b rd_b 1k
req s_eq eq 1k
rsel0 s_sel0 sel0 1k
rsel1 s_sel1 sel1 1k
rsel2 s_sel2 sel2 1k
rsel3 s_sel3 sel3 1k
