model/pll_params.sv
model/pll_traj.sv
model/pll_bias_model.sv
model/pll_pfd_model.sv
model/pll_cp_model.sv
model/pll_lpf_model.sv
model/pll_vco_model.sv
model/pll_divhold_model.sv
model/pll_pden_model.sv
model/pll_dtc_model.sv
model/pll_div_model.sv
model/pll_outbuf_model.sv
model/pll_lockmon.sv
logic/pll_ctrl_regs.sv
logic/pll_ctrl_fbcount.sv
logic/pll_ctrl_trim.sv
logic/pll_ctrl_seq.sv
logic/pll_ctrl_lockdet.sv
logic/pll_ctrl_frac.sv
logic/pll_ctrl.sv
model/pll_top_model.sv
