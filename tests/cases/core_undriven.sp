.subckt toy_core vdd vss ref_clk div_rst
Xpfd vdd vss ref_clk div_orphan div_rst up upb dn dnb pfd
.ends toy_core
