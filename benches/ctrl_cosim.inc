* ctrl: the Dotap controller (rtl/dotap_ctrl.sv) inside ngspice, through d_cosim and Icarus.
*
* Ports: clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 .. band39 s0 s1 s2
* cp_rst pd_rst locked lol vdd vss
* (`over`, the skew decision at +3T/32 for the tap followed in lock, came in right after `late`
* with issue 13.)
* (band[5k+4:5k] goes to delay cell k, band[5k] its b0; s2 s1 s0 is sel[2:0]). Issue 14: band0 ..
* band39 in place of band0 .. band23 (the band code of 0..248, cells/dotap.sp's ctrl port list).
*
* Build the simulation first, from the project root (build/ is not in git):
*   mkdir -p build/rtl && iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv
*
* The vvp file is named from $ROOT. signoff replaces $ROOT with the project root in
* every deck and included file, and links the file into the run folder, since
* ngspice lowers the case of sim_args. ngspice itself expands no environment
* variable in sim_args: by hand, replace $ROOT first (rtl/README.md).
*
* Inputs: each analog input is normalised to the supply, (v - vss) / (vdd - vss), and
* sliced at one half by an adc_bridge whose in_low equals in_high, so that no UNKNOWN
* state occurs (in Icarus, 0 -> x -> 1 on clk_lg would be two rising edges). lag, late,
* over, vc_hi, vc_lo, hdet, lag_w and lead_w first pass an ideal Schmitt trigger (a B source with
* positive feedback through 1 kOhm and 2 fF, set for thresholds at 0.35 and 0.65 of the
* supply), a guard
* against a slow decision or a creeping comparator output holding the bridge's input at one
* half. It was added while a solver stop was chased and did not cure that stop (its cause
* was a kit flop, docs/failures/loop_solver_start.md); whether it prevents any other stop is
* not measured. The logic's two-flop synchronisers take the place of what the trigger hides.
* Outputs: a dac_bridge gives 0 or 1, scaled to vss .. vdd by a B source (a stiff
* source: no drive strength is modelled). Before its first clock edge d_cosim has
* driven nothing: an undefined output reads 0, and cp_rst and pd_rst read 1 (pump parked,
* detector held in reset).
* The register block is tied off: reg_we = 0, reg_addr = 0 (5 bits), reg_wdata = 0; reg_rdata
* is not brought out. The 47 outputs are two vectors, band[39:16] and the rest (24 and 23
* bits), since one vector wider than 32 bits hangs ivlng (rtl/dotap_ctrl_cosim.sv says so). Bridge and co-simulation delays: 1 ps; output edges 10 ps.
.subckt ctrl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 band1 band2 band3 band4
+ band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15 band16 band17 band18
+ band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31 band32
+ band33 band34 band35 band36 band37 band38 band39 s0 s1 s2 cp_rst pd_rst locked lol vdd vss
.model ctrl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12
.model ctrl_dac1 dac_bridge out_low=0 out_high=1 out_undef=1 t_rise=10e-12 t_fall=10e-12
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dotap_ctrl.vvp"] delay=1e-12
Bn_clk_lg n_clk_lg 0 V = (v(clk_lg) - v(vss)) / max(v(vdd) - v(vss), 1e-3)
Bn_rst_n n_rst_n 0 V = (v(rst_n) - v(vss)) / max(v(vdd) - v(vss), 1e-3)
Bn_lag n_lag 0 V = 0.5*(1 + tanh(((v(lag) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_lag) - 0.5)) / 0.02))
Rh_lag n_lag h_lag 1k
Ch_lag h_lag 0 2f
Bn_late n_late 0 V = 0.5*(1 + tanh(((v(late) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_late) - 0.5)) / 0.02))
Rh_late n_late h_late 1k
Ch_late h_late 0 2f
Bn_over n_over 0 V = 0.5*(1 + tanh(((v(over) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_over) - 0.5)) / 0.02))
Rh_over n_over h_over 1k
Ch_over h_over 0 2f
Bn_vc_hi n_vc_hi 0 V = 0.5*(1 + tanh(((v(vc_hi) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_vc_hi) - 0.5)) / 0.02))
Rh_vc_hi n_vc_hi h_vc_hi 1k
Ch_vc_hi h_vc_hi 0 2f
Bn_vc_lo n_vc_lo 0 V = 0.5*(1 + tanh(((v(vc_lo) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_vc_lo) - 0.5)) / 0.02))
Rh_vc_lo n_vc_lo h_vc_lo 1k
Ch_vc_lo h_vc_lo 0 2f
Bn_hdet n_hdet 0 V = 0.5*(1 + tanh(((v(hdet) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_hdet) - 0.5)) / 0.02))
Rh_hdet n_hdet h_hdet 1k
Ch_hdet h_hdet 0 2f
Bn_lag_w n_lag_w 0 V = 0.5*(1 + tanh(((v(lag_w) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_lag_w) - 0.5)) / 0.02))
Rh_lag_w n_lag_w h_lag_w 1k
Ch_lag_w h_lag_w 0 2f
Bn_lead_w n_lead_w 0 V = 0.5*(1 + tanh(((v(lead_w) - v(vss)) / max(v(vdd) - v(vss), 1e-3) - 0.5 + 0.3*(v(h_lead_w) - 0.5)) / 0.02))
Rh_lead_w n_lead_w h_lead_w 1k
Ch_lead_w h_lead_w 0 2f
aadc_in [n_clk_lg n_rst_n h_lag h_late h_over h_vc_hi h_vc_lo h_hdet h_lag_w h_lead_w]
+ [d_clk_lg d_rst_n d_lag d_late d_over d_vc_hi d_vc_lo d_hdet d_lag_w d_lead_w] ctrl_adc
aadc_tie [0 0 0 0 0 0 0 0 0 0 0 0 0 0] [d_we d_a4 d_a3 d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3
+ d_w2 d_w1 d_w0] ctrl_adc
* din[23:0], dhi[23:0] and dlo[22:0], each listed from the most significant bit: din[23]
* clk_lg, din[22] rst_n, din[21] lag, din[20] late, din[19] over, din[18] vc_hi, din[17] vc_lo,
* din[16] hdet, din[15] lag_w, din[14] lead_w, din[13] reg_we, din[12:8] reg_addr, din[7:0]
* reg_wdata; dhi = band[39:16]; dlo = band[15:0], sel[2:0], cp_rst, pd_rst, locked, lol
* (rtl/dotap_ctrl_cosim.sv). d_cosim takes one output list: the module's output ports in
* their order, dhi then dlo, 47 nodes.
acosim [d_clk_lg d_rst_n d_lag d_late d_over d_vc_hi d_vc_lo d_hdet d_lag_w d_lead_w d_we d_a4 d_a3
+ d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] [q_b39 q_b38 q_b37 q_b36 q_b35 q_b34 q_b33
+ q_b32 q_b31 q_b30 q_b29 q_b28 q_b27 q_b26 q_b25 q_b24 q_b23 q_b22 q_b21 q_b20 q_b19 q_b18 q_b17
+ q_b16 q_b15 q_b14 q_b13 q_b12 q_b11 q_b10 q_b9 q_b8 q_b7 q_b6 q_b5 q_b4 q_b3 q_b2 q_b1 q_b0 q_s2
+ q_s1 q_s0 q_cp q_pd q_lk q_lol] null ctrl_vvp
adac_out [q_b0 q_b1 q_b2 q_b3 q_b4 q_b5 q_b6 q_b7 q_b8 q_b9 q_b10 q_b11 q_b12 q_b13 q_b14 q_b15
+ q_b16 q_b17 q_b18 q_b19 q_b20 q_b21 q_b22 q_b23 q_b24 q_b25 q_b26 q_b27 q_b28 q_b29 q_b30 q_b31
+ q_b32 q_b33 q_b34 q_b35 q_b36 q_b37 q_b38 q_b39 q_s0 q_s1 q_s2 q_lk q_lol] [u_band0 u_band1
+ u_band2 u_band3 u_band4 u_band5 u_band6 u_band7 u_band8 u_band9 u_band10 u_band11 u_band12
+ u_band13 u_band14 u_band15 u_band16 u_band17 u_band18 u_band19 u_band20 u_band21 u_band22 u_band23
+ u_band24 u_band25 u_band26 u_band27 u_band28 u_band29 u_band30 u_band31 u_band32 u_band33 u_band34
+ u_band35 u_band36 u_band37 u_band38 u_band39 u_s0 u_s1 u_s2 u_locked u_lol] ctrl_dac
adac_cp [q_cp q_pd] [u_cp_rst u_pd_rst] ctrl_dac1
Bo_band0 band0 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band0)
Bo_band1 band1 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band1)
Bo_band2 band2 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band2)
Bo_band3 band3 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band3)
Bo_band4 band4 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band4)
Bo_band5 band5 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band5)
Bo_band6 band6 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band6)
Bo_band7 band7 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band7)
Bo_band8 band8 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band8)
Bo_band9 band9 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band9)
Bo_band10 band10 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band10)
Bo_band11 band11 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band11)
Bo_band12 band12 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band12)
Bo_band13 band13 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band13)
Bo_band14 band14 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band14)
Bo_band15 band15 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band15)
Bo_band16 band16 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band16)
Bo_band17 band17 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band17)
Bo_band18 band18 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band18)
Bo_band19 band19 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band19)
Bo_band20 band20 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band20)
Bo_band21 band21 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band21)
Bo_band22 band22 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band22)
Bo_band23 band23 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band23)
Bo_band24 band24 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band24)
Bo_band25 band25 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band25)
Bo_band26 band26 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band26)
Bo_band27 band27 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band27)
Bo_band28 band28 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band28)
Bo_band29 band29 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band29)
Bo_band30 band30 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band30)
Bo_band31 band31 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band31)
Bo_band32 band32 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band32)
Bo_band33 band33 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band33)
Bo_band34 band34 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band34)
Bo_band35 band35 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band35)
Bo_band36 band36 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band36)
Bo_band37 band37 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band37)
Bo_band38 band38 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band38)
Bo_band39 band39 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_band39)
Bo_s0 s0 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_s0)
Bo_s1 s1 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_s1)
Bo_s2 s2 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_s2)
Bo_locked locked 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_locked)
Bo_lol lol 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_lol)
Bo_cp_rst cp_rst 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_cp_rst)
Bo_pd_rst pd_rst 0 V = v(vss) + (v(vdd) - v(vss)) * v(u_pd_rst)
.ends ctrl
