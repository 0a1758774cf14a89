* Behavioural stand-ins for the lane's leaf cells, with the same ports. Debug use only: the
* signed-off lane always runs the transistor schematics.

.model gum_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model gum_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model gum_dff d_dff(clk_delay=60p rise_delay=10p fall_delay=10p ic=0)
.model gum_inv d_inverter(rise_delay=10p fall_delay=10p)
.model gum_latch d_dlatch(data_delay=40p enable_delay=40p rise_delay=10p fall_delay=10p)

.subckt rx_pad pad vdd vss
cpad pad vss 200f
.ends rx_pad

.subckt rx_term inp inn vdd vss
rp inp ct 50
rn inn ct 50
rtop vdd ct 3.9k
rbot ct vss 6.1k
cct ct vss 20p
.ends rx_term

.subckt bias iref vbn vdd vss
* 19.4k puts vbn at the schematic's 0.97 V, inside the model's block checks (0.7 to 1.2 V)
rref iref vss 19.4k
cvbn iref vss 1p
rvbn iref vbn 1
.ends bias

* CTLE: zero at 265 MHz, pole at 1.06 GHz, DC gain 0.6, about 8 dB of boost at 800 MHz
.subckt ctle inp inn outp outn c0 c1 c2 cal_en vbn vdd vss
bvin vin vss v = (v(inp) - v(inn)) * (v(cal_en) < 0.9)
rz vin za 3k
cz vin za 0.2p
rza za vss 1k
bop op vss v = 1.35 + 0.5 * 2.4 * v(za)
bon on vss v = 1.35 - 0.5 * 2.4 * v(za)
rop op outp 300
ron on outn 300
cop outp vss 180f
con outn vss 180f
.ends ctle

* SUMMER: gain 1.5, one pole at 2 GHz, taps with 2 mV and 0.6 mV steps
.subckt summer inp inn outp outn h2_d hs_d h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4
+ hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4 vbn vdd vss
bh2 h2 vss v = 2m * ((v(h2_m0) > 0.9) + 2 * (v(h2_m1) > 0.9) + 4 * (v(h2_m2) > 0.9) + 8 * (v(h2_m3) > 0.9) + 16 * (v(h2_m4) > 0.9))
+ * ((v(h2_s) > 0.9) ? -1 : 1) * ((v(h2_d) > 0.9) ? 1 : -1)
bhs hs vss v = 0.6m * ((v(hs_m0) > 0.9) + 2 * (v(hs_m1) > 0.9) + 4 * (v(hs_m2) > 0.9) + 8 * (v(hs_m3) > 0.9) + 16 * (v(hs_m4) > 0.9))
+ * ((v(hs_s) > 0.9) ? -1 : 1) * ((v(hs_d) > 0.9) ? 1 : -1)
bop op vss v = 1.3 + 0.5 * (1.5 * (v(inp) - v(inn)) - v(h2) - v(hs))
bon on vss v = 1.3 - 0.5 * (1.5 * (v(inp) - v(inn)) - v(h2) - v(hs))
rop op outp 400
ron on outn 400
cop outp vss 200f
con outn vss 200f
.ends summer

.subckt thdac b0 b1 b2 b3 b4 b5 b6 b7 b8 thp thn vbn vdd vss
bc code vss v = (v(b0) > 0.9) + 2 * (v(b1) > 0.9) + 4 * (v(b2) > 0.9) + 8 * (v(b3) > 0.9) + 16 * (v(b4) > 0.9)
+ + 32 * (v(b5) > 0.9) + 64 * (v(b6) > 0.9) + 128 * (v(b7) > 0.9) - 256 * (v(b8) > 0.9)
bp thp vss v = 1.3 + 1m * v(code)
bn thn vss v = 1.3 - 1m * v(code)
.ends thdac

.subckt slicer inp inn thp thn clk q qb vdd vss
bcmp cmp vss v = 0.9 + 0.9 * tanh(2000 * ((v(inp) - v(inn)) - (v(thp) - v(thn))))
aadc [cmp clk] [dcmp dclk] gum_adc
aff dcmp dclk null null dq dqb gum_dff
adac [dq dqb] [q qb] gum_dac
.ends slicer

.subckt mux_latch a b sel clk fa fb q vdd vss
bpick y vss v = ((v(fa) > 0.9) || ((v(sel) > 0.9) && (v(fb) < 0.9))) ? v(a) : v(b)
aadc [y clk] [dy dclk] gum_adc
alat dy dclk null null dq dqb gum_latch
adac [dq] [q] gum_dac
.ends mux_latch

.subckt dff d clk q vdd vss
aadc [d clk] [dd dclk] gum_adc
aff dd dclk null null dq dqb gum_dff
adac [dq] [q] gum_dac
.ends dff

.subckt slide_mux d3 d4 d5 d6 d7 d8 s0 s1 s2 y vdd vss
bsel code vss v = (v(s0) > 0.9) + 2 * (v(s1) > 0.9) + 4 * (v(s2) > 0.9)
by yi vss v = (v(code) < 0.5) ? v(d3) : (v(code) < 1.5) ? v(d4) : (v(code) < 2.5) ? v(d5) : (v(code) < 3.5) ? v(d6) : (v(code) < 4.5) ? v(d7) : v(d8)
ry yi y 100
cy y vss 100f
.ends slide_mux

.subckt div ck rst_n clk400 clk400b clk100 vdd vss
* two-flop reset synchroniser, cleared at once by rst_n
aadc [ck rst_n] [dck drstn] gum_adc
ainv drstn dclear gum_inv
as1 drstn dck null dclear ds1 ds1b gum_dff
as2 ds1 dck null dclear ds2 drst gum_dff
af1 d1b dck null drst d1 d1b gum_dff
af2 d2b d1 null drst d2 d2b gum_dff
af3 d3b d2 null drst d3 d3b gum_dff
adac [d1 d1b d3] [clk400 clk400b clk100] gum_dac
.ends div

.subckt clkbuf in out vdd vss
bb o vss v = (v(in) > 0.9) ? 1.8 : 0
ro o out 200
co out vss 100f
.ends clkbuf
