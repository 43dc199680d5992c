* Known answers for the classify measurements: a stand-in channel of sources
* Start at 4.01 us, decisions at 9.25 and 14.25 us, valid at 14.5 us. The load draws 60 uA
* before 6 us and 140 uA after, so the average from start to valid is 124.8 uA. pd falls at
* 1.76 us and ready rises at ready_at.

.param vdd=1.8 delta_ff=2 nint_value=8 test=0 inj=0 code_out=2 vd1=0.2 vd2=-0.15 valid_at=14.5u
.param i_early=60u i_late=140u err_level=0 cmp_level=1.8 ready_at=3.75u

.subckt rdo_channel start pd valid code1 code0 code11 code10 code21 code20 err ready vdd
voutp outp 0 pwl(0 0.9 8u 0.9 8.001u {0.9 + vd1 / 2} 12u {0.9 + vd1 / 2} 12.001u {0.9 + vd2 / 2})
voutn outn 0 pwl(0 0.9 8u 0.9 8.001u {0.9 - vd1 / 2} 12u {0.9 - vd1 / 2} 12.001u {0.9 - vd2 / 2})
vcmp cmpclk 0 pwl(0 0 9.25u 0 9.252u {cmp_level} 9.5u {cmp_level} 9.502u 0 14.25u 0 14.252u {cmp_level} 14.5u {cmp_level} 14.502u 0)
vvalid valid 0 pwl(0 0 {valid_at} 0 {valid_at + 2n} {vdd})
vc1 code1 0 {vdd * floor(code_out / 2)}
vc0 code0 0 {vdd * (code_out - 2 * floor(code_out / 2))}
vr11 code11 0 {vdd}
vr10 code10 0 0
vr21 code21 0 0
vr20 code20 0 {vdd}
verr err 0 {err_level}
vready ready 0 pwl(0 0 {ready_at} 0 {ready_at + 2n} {vdd})
iload vdd 0 pwl(0 {i_early} 6u {i_early} 6.001u {i_late})
.ends

vsup vdd 0 {vdd}
vstart start 0 pwl(0 0 4.01u 0 4.012u {vdd})
vpdown pd_src 0 pwl(0 {vdd} 1.76u {vdd} 1.762u 0)
rpdown pd_src pd 1k
xdut start pd valid code1 code0 code11 code10 code21 code20 err ready vdd rdo_channel

.param cint_ff=150
vpd pdelta 0 {delta_ff}
vpv pvdd 0 {vdd}
vpn pnint 0 {nint_value}
vpt ptest 0 {test}
vpi pinj 0 {inj}
vpc pcint 0 {cint_ff}
.tran 1n 15u 0 5n

.include ../../benches/classify_measure.inc
.end
