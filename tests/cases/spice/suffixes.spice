* ngspice's .param reading of each scale factor
* Each value is set on a .param card and copied by .csparam, whose braces go
* through the same expression reader, so the control section prints the value
* that a deck's {name} would take.

.param t_lower=1t
.param t_upper=2T
.param g_lower=3g
.param g_upper=4G
.param meg_lower=5meg
.param meg_upper=6MEG
.param meg_mixed=7Meg
.param k_lower=8k
.param k_upper=9K
.param m_lower=1.5m
.param m_upper=2.5M
.param mil_lower=1mil
.param mil_upper=2MIL
.param u_lower=3u
.param u_upper=4U
.param n_lower=75n
.param n_upper=76N
.param p_lower=5p
.param p_upper=6P
.param f_lower=7f
.param f_upper=8F
.param a_lower=9a
.param a_upper=1A
.param farad=3pF
.param femto=2F
.param millivolt=4mV
.param megohm=5megohm
.param mils=2mils
.param milli=1milli
.param millisecond=3ms
.param mega=1mega
.param unknown_unit=7x
.param bare_e=1e
.param plain=0.3
.param negative=-2.5u
.param leading_point=.5k
.param exponent=-3.2e-3
.param exponent_scaled=1.5e-3k

.csparam t_lower_read={t_lower}
.csparam t_upper_read={t_upper}
.csparam g_lower_read={g_lower}
.csparam g_upper_read={g_upper}
.csparam meg_lower_read={meg_lower}
.csparam meg_upper_read={meg_upper}
.csparam meg_mixed_read={meg_mixed}
.csparam k_lower_read={k_lower}
.csparam k_upper_read={k_upper}
.csparam m_lower_read={m_lower}
.csparam m_upper_read={m_upper}
.csparam mil_lower_read={mil_lower}
.csparam mil_upper_read={mil_upper}
.csparam u_lower_read={u_lower}
.csparam u_upper_read={u_upper}
.csparam n_lower_read={n_lower}
.csparam n_upper_read={n_upper}
.csparam p_lower_read={p_lower}
.csparam p_upper_read={p_upper}
.csparam f_lower_read={f_lower}
.csparam f_upper_read={f_upper}
.csparam a_lower_read={a_lower}
.csparam a_upper_read={a_upper}
.csparam farad_read={farad}
.csparam femto_read={femto}
.csparam millivolt_read={millivolt}
.csparam megohm_read={megohm}
.csparam mils_read={mils}
.csparam milli_read={milli}
.csparam millisecond_read={millisecond}
.csparam mega_read={mega}
.csparam unknown_unit_read={unknown_unit}
.csparam bare_e_read={bare_e}
.csparam plain_read={plain}
.csparam negative_read={negative}
.csparam leading_point_read={leading_point}
.csparam exponent_read={exponent}
.csparam exponent_scaled_read={exponent_scaled}

vx x 0 1
rx x 0 1

.control
op
echo "t_lower = $&t_lower_read"
echo "t_upper = $&t_upper_read"
echo "g_lower = $&g_lower_read"
echo "g_upper = $&g_upper_read"
echo "meg_lower = $&meg_lower_read"
echo "meg_upper = $&meg_upper_read"
echo "meg_mixed = $&meg_mixed_read"
echo "k_lower = $&k_lower_read"
echo "k_upper = $&k_upper_read"
echo "m_lower = $&m_lower_read"
echo "m_upper = $&m_upper_read"
echo "mil_lower = $&mil_lower_read"
echo "mil_upper = $&mil_upper_read"
echo "u_lower = $&u_lower_read"
echo "u_upper = $&u_upper_read"
echo "n_lower = $&n_lower_read"
echo "n_upper = $&n_upper_read"
echo "p_lower = $&p_lower_read"
echo "p_upper = $&p_upper_read"
echo "f_lower = $&f_lower_read"
echo "f_upper = $&f_upper_read"
echo "a_lower = $&a_lower_read"
echo "a_upper = $&a_upper_read"
echo "farad = $&farad_read"
echo "femto = $&femto_read"
echo "millivolt = $&millivolt_read"
echo "megohm = $&megohm_read"
echo "mils = $&mils_read"
echo "milli = $&milli_read"
echo "millisecond = $&millisecond_read"
echo "mega = $&mega_read"
echo "unknown_unit = $&unknown_unit_read"
echo "bare_e = $&bare_e_read"
echo "plain = $&plain_read"
echo "negative = $&negative_read"
echo "leading_point = $&leading_point_read"
echo "exponent = $&exponent_read"
echo "exponent_scaled = $&exponent_scaled_read"
.endc

.end
