* Cascode core
.subckt cascode_core ls2 e2 col3 lp2 rfout vb2 vcc gnd gnd_b3 gnd_dec2

* Input coupling and bias
XCc ls2 base2 cap_cmim w=20u l=20u
XRiso2 vb2 base2 gnd rppd w=1u l=15.23u b=0

* Transconductor
XQ2a mid base2 e2 gnd npn13G2 Nx=1
XQ2b mid base2 e2 gnd npn13G2 Nx=1
XQ2c mid base2 e2 gnd npn13G2 Nx=1
XQ2d mid base2 e2 gnd npn13G2 Nx=1
XQ2e mid base2 e2 gnd npn13G2 Nx=1
XQ2f mid base2 e2 gnd npn13G2 Nx=1
XQ2g mid base2 e2 gnd npn13G2 Nx=1
XQ2h mid base2 e2 gnd npn13G2 Nx=1

* Cascode device
XQ3a col3 base3 mid gnd npn13G2 Nx=1
XQ3b col3 base3 mid gnd npn13G2 Nx=1
XQ3c col3 base3 mid gnd npn13G2 Nx=1
XQ3d col3 base3 mid gnd npn13G2 Nx=1
XQ3e col3 base3 mid gnd npn13G2 Nx=1
XQ3f col3 base3 mid gnd npn13G2 Nx=1
XQ3g col3 base3 mid gnd npn13G2 Nx=1
XQ3h col3 base3 mid gnd npn13G2 Nx=1
XRb3 vcc base3 gnd rppd w=1u l=3.6u b=0
XCb3 base3 gnd_b3 cap_cmim w=36.5u l=36.5u

* Load and output coupling
XR2 lp2 vcc gnd rsil w=4u l=1.58u b=0
XCout col3 rfout cap_cmim w=7.3u l=7.3u

* Supply bypass
XCdec2 vcc gnd_dec2 cap_cmim w=36.5u l=36.5u
XRdamp vcc damp gnd rppd w=20u l=0.5u b=0
XCdamp damp gnd_dec2 cap_cmim w=63.2u l=63.2u

* Wire loads
XCw_ls2 ls2 gnd cparasitic c=5f
XCw_e2 e2 gnd cparasitic c=5f
XCw_col3 col3 gnd cparasitic c=5f
XCw_lp2 lp2 gnd cparasitic c=5f
XCw_rfout rfout gnd cparasitic c=5f
XCw_base2 base2 gnd cparasitic c=5f
XCw_mid mid gnd cparasitic c=5f
XCw_base3 base3 gnd cparasitic c=5f
XCw_vb2 vb2 gnd cparasitic c=2f
XCw_vcc vcc gnd cparasitic c=2f
XCw_damp damp gnd cparasitic c=2f
.ends cascode_core
