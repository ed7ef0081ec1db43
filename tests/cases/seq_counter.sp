counter through scripts/gen_seq_gates.tcl, for tests/gen_seq_gates.test
.include counter_gates.spice
vclk ck 0 pulse(0 1 10n 0.1n 0.1n 4.9n 10n)
vrst rst 0 pwl(0 0 5n 0 5.1n 1)
ven en 0 1
aadc [ck rst en] [dck drst den] adcm
.model adcm adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
xc dck drst den dq0 dq1 dtwo whisp_seq_gates
adac [dq0 dq1 dtwo] [q0 q1 two] dacm
.model dacm dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
.control
tran 0.1n 50n
foreach t 8 18 28 38 48
  meas tran a find v(q0) at={$t}n
  meas tran b find v(q1) at={$t}n
  meas tran y find v(two) at={$t}n
  let count = (a gt 0.5) + 2*(b gt 0.5)
  let dec = y gt 0.5
  echo "count $t $&count $&dec"
end
.endc
.end
