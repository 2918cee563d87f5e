* hc_retime — one retiming flop: a static master-slave flop on the clock rail, q = d sampled on the
* rising edge of clk, with an active-low clear; the same cell in the STOP chain and on START.
* Ports, in order: d  data, 0/vclk or 0/vdd; clk  0/vclk (hc_buf, hc_refin) or 0/vdd (hc_div2 q, qb),
*   about 9 fF; clrn  active-low clear: low forces q low and holds it (tie to the cell's vdd where
*   unused); q  0/vclk; vdd  the clock rail vclk (1.50 V from hc_ldo_clk); vss.
* Use (the plan, Blocks: hc_retime; finding O4):
*   STOP: hc_div8 q -> [clk = q of the 1 GHz hc_div2] -> [clk = qb of the 2 GHz hc_div2]
*         -> [clk = hc_buf, 4 GHz] -> STOP. The hc_div2 toggle on the falling edge of their clock, so
*         each stage's data, launched one clock-to-output delay after an edge of the clock it was
*         divided from, lands inside its own period (0.25, 0.52 and 0.41 of it at tt, rising data); timing
*         and margins in benches/retime_margin.sp.
*   START: d = vclk, clk = clrn = the START hc_refin's output (on vclk). While the reference is low
*         the clear holds q low; on the reference's rising edge the clear lets go as the slave's n
*         side opens (both on clk; the clear's 0.42 um pull-up loses to the 3 um gate), so q rises one
*         clock-to-output delay after the edge,
*         through the same devices as a STOP stage's q. d never moves, so no setup or hold applies;
*         the clear is released by the sampling edge itself.
* Budget (the plan, Blocks: hc_retime): sampling margin >= 40 ps at every corner and across
*   -40..125 C at each process; (STOP - START) supply sensitivity <= 25 fs/mV.
* Measured by: benches/retime_margin.sp with benches/retime_aperture.sp (retime_margin_min_ps) and
*   benches/retime_supply.sp (stop_start_sens_fs_per_mv), in the blocks bench (benches/meas_reference.py).
* NMOS are nfet_01v8_lvt (W >= 0.42): with standard NMOS the flop was ~30 ps slower at ss -40 C on
*   1.50 V than at ff and the 4 GHz stage's window could not hold both; PMOS stay standard
*   (pfet_01v8_lvt needs L >= 0.35). Release 1's sizes retimed at 4 GHz, ss -40 C, down to 1.45 V (not
*   1.40 V); not run again at these sizes.
.subckt hc_retime d clk clrn q vdd vss
XCP ckb clk vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ local clock ckb: into ~13 um of gates; 8/3 opens the master soon after clk falls (4/2: the 2 GHz stage's master had not settled by the next edge at ss -40 C)
XCN ckb clk vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XC2P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ ck one inverter after ckb: the master's p side and its n keeper
XC2N ck ckb vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
* Master: transparent while clk is low.
XTMN d ckb m vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ master gate: m crosses the master's trip point inside the ~125 ps open phase at 4 GHz, ss -40 C, 1.45 V
XTMP d ck m vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ same; the p side carries a rising d above vclk - Vt
XMP mb m vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ master inverter 4/2: strong both ways into the slave (with 4/1 mb fell slowly and a rising q at ss 125 C hung at ~0.5 vclk through the clock's low phase; with 2/1, falling data needed 27 ps of setup at ss -40 C)
XMN mb m vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same
XFMP1 fm1 mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper, clocked: holds m while clk is high (minimum: no fight at the edge)
XFMP2 m ckb fm1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFMN2 m ck fm2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFMN1 fm2 mb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
* Slave: transparent while clk is high; s = not q.
XTSN mb clk s vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ slave gate, n side on clk itself, not ck: q rises one inverter after the edge (clk to q 70-82 ps at tt in the chain, was 136-144)
XTSP mb ckb s vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ p side 5 um with the output n side 3 um: the falling q at ss, the 4 GHz stage's setup side there (52.6 ps with them, 51.8 at 3 and 2)
XSP q s vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ output inverter: q into the next stage or the TDC input (~10 fF); 5 um p with the slave's n side at 3 um (were 3 and 1.5): the 4 GHz stage's rising data 5.5 ps further from its next edge at ss -40 C
XSN q s vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same
XFSP1 fs1 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper, clocked: holds s while clk is low
XFSP2 s clk fs1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same; on clk, so it lets go as the slave's n side opens
XFSN2 s ckb fs2 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFSN1 fs2 q fs3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
XFSN3 fs3 clrn vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear: opens the keeper's pull-down so XPC alone sets s
XPC s clrn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear: s high, q low; off before the slave opens when clrn rises with clk
Cwck ck vss 0.5f  $ wire load (estimate), removed once drawn
Cwckb ckb vss 0.5f  $ wire load (estimate), removed once drawn
Cwm m vss 0.3f  $ wire load (estimate), removed once drawn
Cws s vss 0.3f  $ wire load (estimate), removed once drawn
Cwq q vss 1f  $ wire load (estimate), removed once drawn
.ends hc_retime
