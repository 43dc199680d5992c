* Classify one pixel pair with the whole channel: power-up, reset, one double read
* The array side is a bench model (plain R and C): the RX and dummy lines are two RC
* sections of 1 kOhm in all, each TX row carries 0.5 pF, and the finger couples C_A and C_B.

.param cp=121f cd=121f ctx=0.5p
.param nint_value=8 test=0 inj=0
.param c_a={(base_ff + max(delta_ff, 0)) * 1f}
.param c_b={(base_ff + max(-delta_ff, 0)) * 1f}

.include $ROOT/spice/rdo_channel.spice

* Supply: 1 us ramp behind 1 Ohm
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Wake-up: the channel powers up in power-down, leaves reset, then pd falls just after a falling
* edge. ready rises on the eighth falling edge after pd falls, and start comes just after the
* next rising edge, so the double read is the first one after the wake-up count.
vclk clk_src 0 pulse(0 {vdd} 0.499u 2n 2n 248n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 0.76u 0 0.762u {vdd})
rrst rst_src rst_n 1k
vpdown pd_src 0 pwl(0 0 1u {vdd} 1.76u {vdd} 1.762u 0)
rpdown pd_src pd 1k
vstart start_src 0 pwl(0 0 6.01u 0 6.012u {vdd})
rstart start_src start 1k

* Static pins: nint, test mode and injection pattern
vn3 n3_src 0 {vdd * (floor(nint_value / 8) - 2 * floor(nint_value / 16))}
vn2 n2_src 0 {vdd * (floor(nint_value / 4) - 2 * floor(nint_value / 8))}
vn1 n1_src 0 {vdd * (floor(nint_value / 2) - 2 * floor(nint_value / 4))}
vn0 n0_src 0 {vdd * (nint_value - 2 * floor(nint_value / 2))}
vte te_src 0 {vdd * test}
vi1 i1_src 0 {vdd * floor(inj / 2)}
vi0 i0_src 0 {vdd * (inj - 2 * floor(inj / 2))}
rn3 n3_src nint3 1k
rn2 n2_src nint2 1k
rn1 n1_src nint1 1k
rn0 n0_src nint0 1k
rte te_src test_en 1k
ri1 i1_src inj1 1k
ri0 i0_src inj0 1k
vbist bist_src 0 0
rbist bist_src bist_start 1k

* Array model
.include $ROOT/benches/array_model.inc

xdut clk rst_n start nint3 nint2 nint1 nint0 test_en inj1 inj0 bist_start pd tx_a tx_b rx rxd
+ code1 code0 code11 code10 code21 code20 valid busy err bist_done bist_fail ready vdd vss rdo_channel

* Parameters as nodes, for the control section. Cint is the 150 fF that the ladder's thresholds
* assume, the kit's MIM at 8.5 um at this corner (spice/rdo_integrator.spice).
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpd pdelta 0 {delta_ff}
vpv pvdd 0 {vdd}
vpn pnint 0 {nint_value}
vpt ptest 0 {test}
vpi pinj 0 {inj}
vpc pcint 0 {cint_ff}

* Long enough for both reads at any nint (0 reads as 16). 10 ns steps: against 5 ns the reads
* move by 0.05 mV (under 0.001 fF) and the codes and done time not at all, in a sixth less time
.param n_int={nint_value + 16 * (nint_value < 0.5)}
.tran 1n {7.5u + (n_int + 2) * 1u} 0 10n

.include $ROOT/benches/classify_measure.inc
.end
