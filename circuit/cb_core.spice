* Common-base input core
.subckt cb_core rfin col lp1 vb1 vcc gnd gnd_b1 gnd_dec1

* Input device
XQ1a col base rfin gnd npn13G2 Nx=1
XQ1b col base rfin gnd npn13G2 Nx=1
XQ1c col base rfin gnd npn13G2 Nx=1
XQ1d col base rfin gnd npn13G2 Nx=1
XQ1e col base rfin gnd npn13G2 Nx=1
XQ1f col base rfin gnd npn13G2 Nx=1

* Base bias and bypass
XRiso1 vb1 base gnd rppd w=1u l=7.48u b=0
XCb1 base gnd_b1 cap_cmim w=36.5u l=36.5u

* Load and supply drop
XR1 lp1 drop gnd rsil w=2u l=1.58u b=0
XRdrop drop vcc gnd rppd w=1u l=3.42u b=0
XCdec1 drop gnd_dec1 cap_cmim w=36.5u l=36.5u

* Wire loads
XCw_rfin rfin gnd cparasitic c=5f
XCw_col col gnd cparasitic c=5f
XCw_lp1 lp1 gnd cparasitic c=5f
XCw_base base gnd cparasitic c=5f
XCw_vb1 vb1 gnd cparasitic c=2f
XCw_drop drop gnd cparasitic c=2f
XCw_vcc vcc gnd cparasitic c=2f
.ends cb_core
