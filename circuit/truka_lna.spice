* Truka low-noise amplifier
.subckt truka_lna rfin rfout vcc gnd en gain_low

* place the blocks
Xinput rfin col vb1 vcc gnd enb1 gain_low cb_stage
Xgain col rfout vb2 vcc gnd en enb cascode_stage
Xptat ip1 ip2 vcc gnd en enb ptat_core
Xmirror ip1 ip2 vb1 vb2 vcc gnd enb enb1 bias_mirror

* load the wiring between the blocks
* These nets run between the drawn cores, so their loads stay after extraction.
Xwire_rfin rfin gnd cparasitic c=5f
Xwire_col col gnd cparasitic c=5f
Xwire_rfout rfout gnd cparasitic c=5f
Xwire_vb1 vb1 gnd cparasitic c=2f
Xwire_vb2 vb2 gnd cparasitic c=2f
Xwire_ip1 ip1 gnd cparasitic c=2f
Xwire_ip2 ip2 gnd cparasitic c=2f
Xwire_en en gnd cparasitic c=5f
Xwire_enb enb gnd cparasitic c=5f
Xwire_enb1 enb1 gnd cparasitic c=5f
Xwire_gain_low gain_low gnd cparasitic c=5f
.ends truka_lna
