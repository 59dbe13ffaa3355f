* sequencer co-simulated in Icarus, with the models that ansdft4.logic writes for the corner
.subckt sequencer clk pd ready coef0 coef1 coef2 ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq sel0 sel1 sel2 sel3 valid vdd vss

* input pins, the kit cells' pin capacitance from the tt Liberty
cpin_clk clk vss 2.5f
cpin_pd pd vss 6.4f
cpin_ready ready vss 3.1f
cpin_coef0 coef0 vss 4.9f
cpin_coef1 coef1 vss 1.8f
cpin_coef2 coef2 vss 6.7f

* inputs read at half the supply
asample [clk pd ready coef0 coef1 coef2]
+ [d_clk d_pd d_ready d_coef0 d_coef1 d_coef2] sequencer_sample

* one input vector and one output vector, in the order of rtl/sequencer_cosim.sv
alogic [d_clk d_pd d_ready d_coef0 d_coef1 d_coef2]
+ [d_ld_a0 d_ld_a1 d_ld_a2 d_ld_a3 d_ld_b0 d_ld_b1 d_ld_b2 d_ld_b3
+ d_rd_a d_rd_b d_eq d_sel0 d_sel1 d_sel2 d_sel3 d_valid] sequencer_logic

* outputs with the edges of the driving cells
adrive_ld_a0 [d_ld_a0] [ld_a0] sequencer_drive_ld_a0
adrive_ld_a1 [d_ld_a1] [ld_a1] sequencer_drive_ld_a1
adrive_ld_a2 [d_ld_a2] [ld_a2] sequencer_drive_ld_a2
adrive_ld_a3 [d_ld_a3] [ld_a3] sequencer_drive_ld_a3
adrive_ld_b0 [d_ld_b0] [ld_b0] sequencer_drive_ld_b0
adrive_ld_b1 [d_ld_b1] [ld_b1] sequencer_drive_ld_b1
adrive_ld_b2 [d_ld_b2] [ld_b2] sequencer_drive_ld_b2
adrive_ld_b3 [d_ld_b3] [ld_b3] sequencer_drive_ld_b3
adrive_rd_a [d_rd_a] [rd_a] sequencer_drive_rd_a
adrive_rd_b [d_rd_b] [rd_b] sequencer_drive_rd_b
adrive_eq [d_eq] [eq] sequencer_drive_eq
adrive_sel0 [d_sel0] [sel0] sequencer_drive_sel0
adrive_sel1 [d_sel1] [sel1] sequencer_drive_sel1
adrive_sel2 [d_sel2] [sel2] sequencer_drive_sel2
adrive_sel3 [d_sel3] [sel3] sequencer_drive_sel3
adrive_valid [d_valid] [valid] sequencer_drive_valid

.ends sequencer
