* WHISP row timing, as the sequencer runs it (rtl/whisp_seq.sv localparams N_ERASE, N_BIAS, N_REL, N_HOLD, and its
* 20 ns clock); the decks without the sequencer follow it through these parameters. tests/ checks that they agree.
.param tck=20n n_erase=8 n_bias=6 n_rel=12 n_hold=10
* phase edges of one row from the start of its erase
.param t_bias={n_erase*tck} t_ramp={(n_erase+n_bias)*tck} t_rel={t_ramp+n_rel*tck}
* the same times for the .control sections (ngspice reads .csparam there as vectors)
.csparam cs_t_hold={n_hold*tck} cs_t_ramp={t_ramp} cs_t_rel={t_rel}
