.subckt divn clk sel0 sel1 out vdd vss

* select, taken at a count's end
* Every mode goes 001 -> 100 and reaches c's rising edge two clocks later, and both inputs of
* the output select are low in 100 with the toggle stage low, so a select taken there ends the
* running count at its old length and starts the next at the new one, with no runt on out. The
* first rank closes a whole divn cycle earlier, in 001, and the second takes it in 100 only if
* the pins still agree with it, so that a change that lands as either rank closes can never
* leave a mix of old and new bits. A change that lands after the first rank has closed waits
* for the next count's end.

* window: state 100 with the toggle stage low
Npl1 l1 qb vdd vdd pmos_rvt l=20n nfin=2 $ three in series, so 2 fins
Npl2 l2 qc l1 vdd pmos_rvt l=20n nfin=2 $ as npl1
Npl3 idle qh l2 vdd pmos_rvt l=20n nfin=2 $ as npl1
Nnl1 idle qb vss vss nmos_rvt l=20n nfin=1 $ minimum, the enable has a whole divn cycle
Nnl2 idle qc vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnl3 idle qh vss vss nmos_rvt l=20n nfin=1 $ minimum
Npl4 loadb qa vdd vdd pmos_rvt l=20n nfin=1 $ minimum, parallel pull-up
Npl5 loadb idle vdd vdd pmos_rvt l=20n nfin=1 $ minimum, parallel pull-up
Nnl4 loadb qa nl4 vss nmos_rvt l=20n nfin=2 $ two in series, so 2 fins
Nnl5 nl4 idle vss vss nmos_rvt l=20n nfin=2 $ as nnl4

* first rank closed in 001 and 100 with the toggle stage low: hold = nor(b, h, nor(a, c))
Npe1 e1 qa vdd vdd pmos_rvt l=20n nfin=2 $ two in series, so 2 fins
Npe2 acn qc e1 vdd pmos_rvt l=20n nfin=2 $ as npe1
Nne1 acn qa vss vss nmos_rvt l=20n nfin=1 $ minimum
Nne2 acn qc vss vss nmos_rvt l=20n nfin=1 $ minimum
Npe3 e3 qb vdd vdd pmos_rvt l=20n nfin=2 $ three in series, so 2 fins
Npe4 e4 qh e3 vdd pmos_rvt l=20n nfin=2 $ as npe3
Npe5 hold acn e4 vdd pmos_rvt l=20n nfin=2 $ as npe3
Nne3 hold qb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nne4 hold qh vss vss nmos_rvt l=20n nfin=1 $ minimum
Nne5 hold acn vss vss nmos_rvt l=20n nfin=1 $ minimum
Npe6 holdb hold vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives four gates
Nne6 holdb hold vss vss nmos_rvt l=20n nfin=1 $ minimum

* first rank
Npr0 sel0 hold s0a vdd pmos_rvt l=20n nfin=1 $ minimum, pass gate into a static latch
Nnr0 sel0 holdb s0a vss nmos_rvt l=20n nfin=1 $ minimum, as npr0
Npi0 s0ab s0a vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nni0 s0ab s0a vss vss nmos_rvt l=20n nfin=1 $ minimum
Npk0a k0p s0ab vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper, off while the latch is open
Npk0b s0a holdb k0p vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nnk0b s0a hold k0n vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nnk0a k0n s0ab vss vss nmos_rvt l=20n nfin=1 $ minimum keeper
Npr1 sel1 hold s1a vdd pmos_rvt l=20n nfin=1 $ minimum, pass gate into a static latch
Nnr1 sel1 holdb s1a vss nmos_rvt l=20n nfin=1 $ minimum, as npr1
Npi1 s1ab s1a vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nni1 s1ab s1a vss vss nmos_rvt l=20n nfin=1 $ minimum
Npk1a k1p s1ab vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper, off while the latch is open
Npk1b s1a holdb k1p vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nnk1b s1a hold k1n vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nnk1a k1n s1ab vss vss nmos_rvt l=20n nfin=1 $ minimum keeper

* pins against the first rank: diff high where they differ
Npn0 sel0n sel0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnn0 sel0n sel0 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnx0a sel0n s0a diff0 vss nmos_rvt l=20n nfin=1 $ minimum, pass-gate exclusive or
Npx0a sel0n s0ab diff0 vdd pmos_rvt l=20n nfin=1 $ minimum
Nnx0b sel0 s0ab diff0 vss nmos_rvt l=20n nfin=1 $ minimum
Npx0b sel0 s0a diff0 vdd pmos_rvt l=20n nfin=1 $ minimum
Npn1 sel1n sel1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nnn1 sel1n sel1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnx1a sel1n s1a diff1 vss nmos_rvt l=20n nfin=1 $ minimum, pass-gate exclusive or
Npx1a sel1n s1ab diff1 vdd pmos_rvt l=20n nfin=1 $ minimum
Nnx1b sel1 s1ab diff1 vss nmos_rvt l=20n nfin=1 $ minimum
Npx1b sel1 s1a diff1 vdd pmos_rvt l=20n nfin=1 $ minimum

* second rank open in the window while both bits agree: take = nor(loadb, diff0, diff1)
Npt1 tk1 loadb vdd vdd pmos_rvt l=20n nfin=2 $ three in series, so 2 fins
Npt2 tk2 diff0 tk1 vdd pmos_rvt l=20n nfin=2 $ as npt1
Npt3 take diff1 tk2 vdd pmos_rvt l=20n nfin=2 $ as npt1
Nnt1 take loadb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnt2 take diff0 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nnt3 take diff1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Npt4 takeb take vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives four gates
Nnt4 takeb take vss vss nmos_rvt l=20n nfin=1 $ minimum

* second rank
Nps0 s0a takeb s0r vdd pmos_rvt l=20n nfin=1 $ minimum, pass gate into a static latch
Nns0 s0a take s0r vss nmos_rvt l=20n nfin=1 $ minimum, as nps0
Npf0a f0p sel0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper, off while the latch is open
Npf0b s0r take f0p vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nnf0b s0r takeb f0n vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nnf0a f0n sel0b vss vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nps1 s1a takeb s1r vdd pmos_rvt l=20n nfin=1 $ minimum, pass gate into a static latch
Nns1 s1a take s1r vss nmos_rvt l=20n nfin=1 $ minimum, as nps1
Npf1a f1p sel1b vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper, off while the latch is open
Npf1b s1r take f1p vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nnf1b s1r takeb f1n vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nnf1a f1n sel1b vss vss nmos_rvt l=20n nfin=1 $ minimum keeper

* mode decode from the latched select: m3 for sel 1, m34 for sel 1 or 2, en2 for sel 1 to 3
Npd1 sel0b s0r vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd1 sel0b s0r vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd2 sel1b s1r vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd2 sel1b s1r vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd3 d3 s0r vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Npd4 en2b s1r d3 vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd3 en2b s0r vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Nnd4 en2b s1r vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd5 en2 en2b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd5 en2 en2b vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd6 d6 sel0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Npd7 both sel1b d6 vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd6 both sel0b vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Nnd7 both sel1b vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd8 d8 en2b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Npd9 m34 both d8 vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd8 m34 en2b vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Nnd9 m34 both vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Npd10 d10 s1r vdd vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Npd11 m3 sel0b d10 vdd pmos_rvt l=20n nfin=1 $ minimum, static select
Nnd10 m3 s1r vss vss nmos_rvt l=20n nfin=1 $ minimum, static select
Nnd11 m3 sel0b vss vss nmos_rvt l=20n nfin=1 $ minimum, static select

* next state of a: not(b*(c + m34) + a*m3)
Npg1 y1 qb vdd vdd pmos_lvt l=20n nfin=2 $ up to three pmos in series, so 2 fins
Npg2 y2 qc vdd vdd pmos_lvt l=20n nfin=2 $ as npg1
Npg3 y1 m34 y2 vdd pmos_lvt l=20n nfin=2 $ as npg1
Npg4 da qa y1 vdd pmos_lvt l=20n nfin=2 $ as npg1
Npg5 da m3 y1 vdd pmos_lvt l=20n nfin=2 $ as npg1
Nng1 da qb x1 vss nmos_lvt l=20n nfin=1 $ minimum, two in series settle well inside a cycle
Nng2 x1 qc vss vss nmos_lvt l=20n nfin=1 $ minimum
Nng3 x1 m34 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nng4 da qa x2 vss nmos_lvt l=20n nfin=1 $ minimum
Nng5 x2 m3 vss vss nmos_lvt l=20n nfin=1 $ minimum

* flop a
Npa1 pa1 da vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, wider than the pull-down
Npa2 aa clk pa1 vdd pmos_lvt l=20n nfin=2 $ as the other stacked pull-up
Nna1 aa da vss vss nmos_lvt l=20n nfin=1 $ minimum, single pull-down
Npa3 ab clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, precharge has a half cycle
Nna2 ab aa na2 vss nmos_lvt l=20n nfin=2 $ stacked, discharges the precharged node before the output latch glitches
Nna3 na2 clk vss vss nmos_lvt l=20n nfin=2 $ as the other stacked discharge
Npa4 qna ab vdd vdd pmos_lvt l=20n nfin=2 $ fast rise of the dynamic output
Nna4 qna clk na4 vss nmos_lvt l=20n nfin=1 $ minimum, light clock load
Nna5 na4 ab vss vss nmos_lvt l=20n nfin=1 $ minimum
Npa5 qa qna vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives two or three gates
Nna6 qa qna vss vss nmos_lvt l=20n nfin=1 $ minimum

* flop b
Npb1 pb1 qa vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, wider than the pull-down
Npb2 ba clk pb1 vdd pmos_lvt l=20n nfin=2 $ as the other stacked pull-up
Nnb1 ba qa vss vss nmos_lvt l=20n nfin=1 $ minimum, single pull-down
Npb3 bb clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, precharge has a half cycle
Nnb2 bb ba nb2 vss nmos_lvt l=20n nfin=2 $ stacked, discharges the precharged node before the output latch glitches
Nnb3 nb2 clk vss vss nmos_lvt l=20n nfin=2 $ as the other stacked discharge
Npb4 qnb bb vdd vdd pmos_lvt l=20n nfin=2 $ fast rise of the dynamic output
Nnb4 qnb clk nb4 vss nmos_lvt l=20n nfin=1 $ minimum, light clock load
Nnb5 nb4 bb vss vss nmos_lvt l=20n nfin=1 $ minimum
Npb5 qb qnb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives two or three gates
Nnb6 qb qnb vss vss nmos_lvt l=20n nfin=1 $ minimum

* flop c
Npc1 pc1 qb vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, wider than the pull-down
Npc2 ca clk pc1 vdd pmos_lvt l=20n nfin=2 $ as the other stacked pull-up
Nnc1 ca qb vss vss nmos_lvt l=20n nfin=1 $ minimum, single pull-down
Npc3 cb clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, precharge has a half cycle
Nnc2 cb ca nc2 vss nmos_lvt l=20n nfin=2 $ stacked, discharges the precharged node before the output latch glitches
Nnc3 nc2 clk vss vss nmos_lvt l=20n nfin=2 $ as the other stacked discharge
Npc4 qnc cb vdd vdd pmos_lvt l=20n nfin=2 $ fast rise of the dynamic output
Nnc4 qnc clk nc4 vss nmos_lvt l=20n nfin=1 $ minimum, light clock load
Nnc5 nc4 cb vss vss nmos_lvt l=20n nfin=1 $ minimum
Npc5 qc qnc vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives two or three gates
Nnc6 qc qnc vss vss nmos_lvt l=20n nfin=1 $ minimum

* toggle flop h, clocked by qc, held low for sel 0 so that it starts in step after a change
* rvt throughout, since its dynamic nodes hold for two clk periods
Nph1 ph1 qnh vdd vdd pmos_rvt l=20n nfin=2 $ stacked pull-up, wider than the pull-down
Nph6 ph1 en2 vdd vdd pmos_rvt l=20n nfin=2 $ as nph1, in parallel with it
Nph2 ha qc ph1 vdd pmos_rvt l=20n nfin=2 $ as the other stacked pull-up
Nnh1 ha qnh nh1 vss nmos_rvt l=20n nfin=2 $ two in series with nnh7, so 2 fins
Nnh7 nh1 en2 vss vss nmos_rvt l=20n nfin=2 $ as nnh1
Nph3 hb qc vdd vdd pmos_rvt l=20n nfin=1 $ minimum, precharge has a half cycle
Nnh2 hb ha nh2 vss nmos_rvt l=20n nfin=2 $ stacked, discharges the precharged node before the output latch glitches
Nnh3 nh2 qc vss vss nmos_rvt l=20n nfin=2 $ as the other stacked discharge
Nph4 qnh hb vdd vdd pmos_rvt l=20n nfin=2 $ fast rise of the dynamic output
Nnh4 qnh qc nh4 vss nmos_rvt l=20n nfin=1 $ minimum, light clock load
Nnh5 nh4 hb vss vss nmos_rvt l=20n nfin=1 $ minimum
Nph5 qh qnh vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives two or three gates
Nnh6 qh qnh vss vss nmos_rvt l=20n nfin=1 $ minimum

* output select, c for sel 0 and h otherwise
Npm1 t1 qc vdd vdd pmos_lvt l=20n nfin=1 $ minimum, parallel pull-up
Npm2 t1 en2b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, parallel pull-up
Nnm1 t1 qc nm1 vss nmos_lvt l=20n nfin=2 $ two in series, so 2 fins
Nnm2 nm1 en2b vss vss nmos_lvt l=20n nfin=2 $ as nnm1
Npm3 t2 qh vdd vdd pmos_lvt l=20n nfin=1 $ minimum, parallel pull-up
Npm4 t2 en2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, parallel pull-up
Nnm3 t2 qh nm3 vss nmos_lvt l=20n nfin=2 $ two in series, so 2 fins
Nnm4 nm3 en2 vss vss nmos_lvt l=20n nfin=2 $ as nnm3
Npm5 out t1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the pfd fb input
Npm6 out t2 vdd vdd pmos_lvt l=20n nfin=2 $ as npm5
Nnm5 out t1 nm5 vss nmos_lvt l=20n nfin=3 $ two in series, matches the pull-up
Nnm6 nm5 t2 vss vss nmos_lvt l=20n nfin=3 $ as nnm5

* wire loads
Cw_clk clk vss {0.15f*cap_scale}
Cw_sel0 sel0 vss {0.15f*cap_scale}
Cw_sel1 sel1 vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}
Cw_sel0b sel0b vss {0.15f*cap_scale}
Cw_sel1b sel1b vss {0.15f*cap_scale}
Cw_s0r s0r vss {0.15f*cap_scale}
Cw_s1r s1r vss {0.15f*cap_scale}
Cw_f0p f0p vss {0.15f*cap_scale}
Cw_f0n f0n vss {0.15f*cap_scale}
Cw_f1p f1p vss {0.15f*cap_scale}
Cw_f1n f1n vss {0.15f*cap_scale}
Cw_l1 l1 vss {0.15f*cap_scale}
Cw_l2 l2 vss {0.15f*cap_scale}
Cw_idle idle vss {0.15f*cap_scale}
Cw_loadb loadb vss {0.15f*cap_scale}
Cw_nl4 nl4 vss {0.15f*cap_scale}
Cw_e1 e1 vss {0.15f*cap_scale}
Cw_acn acn vss {0.15f*cap_scale}
Cw_e3 e3 vss {0.15f*cap_scale}
Cw_e4 e4 vss {0.15f*cap_scale}
Cw_hold hold vss {0.15f*cap_scale}
Cw_holdb holdb vss {0.15f*cap_scale}
Cw_s0a s0a vss {0.15f*cap_scale}
Cw_s0ab s0ab vss {0.15f*cap_scale}
Cw_k0p k0p vss {0.15f*cap_scale}
Cw_k0n k0n vss {0.15f*cap_scale}
Cw_s1a s1a vss {0.15f*cap_scale}
Cw_s1ab s1ab vss {0.15f*cap_scale}
Cw_k1p k1p vss {0.15f*cap_scale}
Cw_k1n k1n vss {0.15f*cap_scale}
Cw_sel0n sel0n vss {0.15f*cap_scale}
Cw_sel1n sel1n vss {0.15f*cap_scale}
Cw_diff0 diff0 vss {0.15f*cap_scale}
Cw_diff1 diff1 vss {0.15f*cap_scale}
Cw_tk1 tk1 vss {0.15f*cap_scale}
Cw_tk2 tk2 vss {0.15f*cap_scale}
Cw_take take vss {0.15f*cap_scale}
Cw_takeb takeb vss {0.15f*cap_scale}
Cw_d3 d3 vss {0.15f*cap_scale}
Cw_en2b en2b vss {0.15f*cap_scale}
Cw_en2 en2 vss {0.15f*cap_scale}
Cw_d6 d6 vss {0.15f*cap_scale}
Cw_both both vss {0.15f*cap_scale}
Cw_d8 d8 vss {0.15f*cap_scale}
Cw_m34 m34 vss {0.15f*cap_scale}
Cw_d10 d10 vss {0.15f*cap_scale}
Cw_m3 m3 vss {0.15f*cap_scale}
Cw_y1 y1 vss {0.15f*cap_scale}
Cw_y2 y2 vss {0.15f*cap_scale}
Cw_da da vss {0.15f*cap_scale}
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_pa1 pa1 vss {0.15f*cap_scale}
Cw_aa aa vss {0.15f*cap_scale}
Cw_ab ab vss {0.15f*cap_scale}
Cw_na2 na2 vss {0.15f*cap_scale}
Cw_qna qna vss {0.15f*cap_scale}
Cw_na4 na4 vss {0.15f*cap_scale}
Cw_qa qa vss {0.15f*cap_scale}
Cw_pb1 pb1 vss {0.15f*cap_scale}
Cw_ba ba vss {0.15f*cap_scale}
Cw_bb bb vss {0.15f*cap_scale}
Cw_nb2 nb2 vss {0.15f*cap_scale}
Cw_qnb qnb vss {0.15f*cap_scale}
Cw_nb4 nb4 vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_pc1 pc1 vss {0.15f*cap_scale}
Cw_ca ca vss {0.15f*cap_scale}
Cw_cb cb vss {0.15f*cap_scale}
Cw_nc2 nc2 vss {0.15f*cap_scale}
Cw_qnc qnc vss {0.15f*cap_scale}
Cw_nc4 nc4 vss {0.15f*cap_scale}
Cw_qc qc vss {0.15f*cap_scale}
Cw_ph1 ph1 vss {0.15f*cap_scale}
Cw_ha ha vss {0.15f*cap_scale}
Cw_hb hb vss {0.15f*cap_scale}
Cw_nh2 nh2 vss {0.15f*cap_scale}
Cw_qnh qnh vss {0.15f*cap_scale}
Cw_nh1 nh1 vss {0.15f*cap_scale}
Cw_nh4 nh4 vss {0.15f*cap_scale}
Cw_qh qh vss {0.15f*cap_scale}
Cw_t1 t1 vss {0.15f*cap_scale}
Cw_nm1 nm1 vss {0.15f*cap_scale}
Cw_t2 t2 vss {0.15f*cap_scale}
Cw_nm3 nm3 vss {0.15f*cap_scale}
Cw_nm5 nm5 vss {0.15f*cap_scale}

.ends divn
