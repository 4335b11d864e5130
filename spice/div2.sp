.subckt div2 clk out outb vdd vss

* input latch, transparent while clk is low
Np1 p1 qn vdd vdd pmos_lvt l=20n nfin=3 $ stacked pull-up, wider than the pull-down
Np2 a clk p1 vdd pmos_lvt l=20n nfin=3 $ same as np1, clk next to a limits charge sharing
Nn1 a qn vss vss nmos_lvt l=20n nfin=2 $ single device, pulls a low within a half cycle at 6.5 ghz

* precharged stage, evaluates on the rising edge
Np3 b clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within the low half cycle at ss
Nn2 b a n2 vss nmos_lvt l=20n nfin=3 $ stacked, discharges b before qn can glitch low
Nn3 n2 clk vss vss nmos_lvt l=20n nfin=3 $ same as nn2

* output latch
Np4 qn b vdd vdd pmos_lvt l=20n nfin=3 $ pulls qn up fast at 6.5 ghz, ss
Nn4 qn clk n3 vss nmos_lvt l=20n nfin=2 $ stacked pull-down, light clk load
Nn5 n3 b vss vss nmos_lvt l=20n nfin=2 $ same as nn4

* output buffers
Np5 out qn vdd vdd pmos_lvt l=20n nfin=2 $ drives the divn clock input
Nn6 out qn vss vss nmos_lvt l=20n nfin=2 $ same as np5
Np6 outb out vdd vdd pmos_lvt l=20n nfin=1 $ minimum, complement is lightly loaded
Nn7 outb out vss vss nmos_lvt l=20n nfin=1 $ minimum

* wire loads
Cw_clk clk vss {0.15f*cap_scale}
Cw_p1 p1 vss {0.15f*cap_scale}
Cw_a a vss {0.15f*cap_scale}
Cw_b b vss {0.15f*cap_scale}
Cw_n2 n2 vss {0.15f*cap_scale}
Cw_qn qn vss {0.15f*cap_scale}
Cw_n3 n3 vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
Cw_outb outb vss {0.15f*cap_scale}

.ends div2
