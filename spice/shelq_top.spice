* shelq_top: shelq_pll with one 200 fF lane load on each phase

.subckt shelq_top vdd vss ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n
+ b0 b1 b2 b3 c0 c1 c2 icp0 icp1
+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en
+ clk fb_clk cnt_clk phase_ok vctrl
xpll vdd vss ref_clk rst clk_i_p clk_q_p clk_i_n clk_q_n
+ b0 b1 b2 b3 c0 c1 c2 icp0 icp1
+ standby tg_en preset_en cp_en div_rst vco_en inj_bias_en
+ clk fb_clk cnt_clk phase_ok vctrl shelq_pll

* lane loads, the receivers' input capacitance
cload_ip clk_i_p vss 200f
cload_qp clk_q_p vss 200f
cload_in clk_i_n vss 200f
cload_qn clk_q_n vss 200f
.ends shelq_top
