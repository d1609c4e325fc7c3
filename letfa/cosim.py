"""Loop logic pins under d_cosim"""

# pin order of rtl/letfa_ctrl_cosim.sv, most significant bit first
INPUTS = (["ref_int", "clk_core", "rst_n", "start", "preset_lock"]
          + [f"cfg_word{k}" for k in range(10, -1, -1)]
          + [f"cfg_n{k}" for k in range(8, -1, -1)]
          + [f"code{k}" for k in range(31, -1, -1)]
          + [f"lap0_{k}" for k in range(5, -1, -1)]
          + [f"lap16_{k}" for k in range(5, -1, -1)])
OUTPUTS = ([f"incb{k}" for k in range(11, -1, -1)]
           + [f"inca{k}" for k in range(11, -1, -1)]
           + [f"incqb{k}" for k in range(11, -1, -1)]
           + [f"incqa{k}" for k in range(11, -1, -1)]
           + ["run", "ldclk", "pd", "enhanced_on"])
