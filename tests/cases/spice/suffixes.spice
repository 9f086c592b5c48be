* ngspice's reading of each scale factor
* ngspice's .csparam reader drops a scale factor that follows an exponent, unlike its device cards,
* so exponent_scaled is quoted for the expression reader, which keeps it. The expression reader takes
* mil as m, so the mil values stay bare.

.csparam t_lower=1t
.csparam t_upper=2T
.csparam g_lower=3g
.csparam g_upper=4G
.csparam meg_lower=5meg
.csparam meg_upper=6MEG
.csparam meg_mixed=7Meg
.csparam k_lower=8k
.csparam k_upper=9K
.csparam m_lower=1.5m
.csparam m_upper=2.5M
.csparam mil_lower=1mil
.csparam mil_upper=2MIL
.csparam u_lower=3u
.csparam u_upper=4U
.csparam n_lower=75n
.csparam n_upper=76N
.csparam p_lower=5p
.csparam p_upper=6P
.csparam f_lower=7f
.csparam f_upper=8F
.csparam a_lower=9a
.csparam a_upper=1A
.csparam farad=3pF
.csparam femto=2F
.csparam millivolt=4mV
.csparam megohm=5megohm
.csparam mils=2mils
.csparam milli=1milli
.csparam millisecond=3ms
.csparam mega=1mega
.csparam unknown_unit=7x
.csparam bare_e=1e
.csparam plain=0.3
.csparam negative=-2.5u
.csparam leading_point=.5k
.csparam exponent=-3.2e-3
.csparam exponent_scaled='1.5e-3k'

vx x 0 1
rx x 0 1

.control
op
echo "t_lower = $&t_lower"
echo "t_upper = $&t_upper"
echo "g_lower = $&g_lower"
echo "g_upper = $&g_upper"
echo "meg_lower = $&meg_lower"
echo "meg_upper = $&meg_upper"
echo "meg_mixed = $&meg_mixed"
echo "k_lower = $&k_lower"
echo "k_upper = $&k_upper"
echo "m_lower = $&m_lower"
echo "m_upper = $&m_upper"
echo "mil_lower = $&mil_lower"
echo "mil_upper = $&mil_upper"
echo "u_lower = $&u_lower"
echo "u_upper = $&u_upper"
echo "n_lower = $&n_lower"
echo "n_upper = $&n_upper"
echo "p_lower = $&p_lower"
echo "p_upper = $&p_upper"
echo "f_lower = $&f_lower"
echo "f_upper = $&f_upper"
echo "a_lower = $&a_lower"
echo "a_upper = $&a_upper"
echo "farad = $&farad"
echo "femto = $&femto"
echo "millivolt = $&millivolt"
echo "megohm = $&megohm"
echo "mils = $&mils"
echo "milli = $&milli"
echo "millisecond = $&millisecond"
echo "mega = $&mega"
echo "unknown_unit = $&unknown_unit"
echo "bare_e = $&bare_e"
echo "plain = $&plain"
echo "negative = $&negative"
echo "leading_point = $&leading_point"
echo "exponent = $&exponent"
echo "exponent_scaled = $&exponent_scaled"
.endc

.end
