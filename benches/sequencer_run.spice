* The co-simulated sequencer comes after every kit device and takes its own pd and ready from bench
* sources. The delay line's phases and the weight unit's selects come straight from it, as in the stage.
xsequencer clk seq_pd seq_ready coef0 coef1 coef2 ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq sel0 sel1 sel2 sel3 valid vdd 0 sequencer
cvalid valid 0 200f
rclk clksrc clk 100
rseq_pd s_seq_pd seq_pd 1k
rseq_ready s_seq_ready seq_ready 1k
rcoef0 s_coef0 coef0 1k
rcoef1 s_coef1 coef1 1k
rcoef2 s_coef2 coef2 1k
