Truka one-tone compression
.include $ROOT/circuit/coil_q10.spice
.include $ROOT/circuit/cb_stage.spice
.include $ROOT/circuit/cascode_stage.spice
.include $ROOT/circuit/truka_lna.spice
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-8 interp

* feed the supply through 0.2 nH
Vsupply supply 0 {vdd}
Lfeed supply vcc 200p

* hold the amplifier on through 1 kohm from the supply
Ren supply en 1k

* hold the gain step off through 1 kohm; the second sweep raises this source to the supply
Vgain_low gain_drive 0 dc 0
Rgain_low gain_drive gain_low 1k

* drive one tone at 31 GHz from 50 ohm
Vtone source 0 dc 0 sin(0 1m 31G)
Rsource source port1 50
Cblock port1 rfin 100p
Rload rfout 0 50

Xdut rfin rfout vcc 0 en gain_low truka_lna

* guide the operating point to the live core
.include $ROOT/benches/operating_point.inc

.control
set num_threads=1
setplot const
save v(rfout) v(source)

* sample 64 points a period, and keep two windows of 8 periods after the settling time
let frequency = 31e9
let period = 1 / frequency
let step = period / 64
let points = 64 * 8
let settle = 4e-9
let stop = 0
let omega = 2 * pi * frequency
let pin = 0
let gain = 0
let reference = 0
let compression = 0

echo "gain_low pin_dbm source_v out_v out_before_v" > p1db.txt

foreach mode 0 1
  * wait 4 ns in the high-gain mode and 16 ns in the low-gain mode
  * The rectified drive moves the bias with time constants of about 1 and 10 ns, and 4 ns leaves the gain
  * 0.02 dB short at -20 dBm. The low-gain mode is driven 10 dB harder and moves the bias further.
  if $mode > 0
    let full = @vsupply[dc]
    alter vgain_low dc = $&full
    let settle = 16e-9
  end
  * run two steps past the two windows: with no margin one run held 1023 rows, and the earlier window's index
  * fell to -1, which ngspice clamps with a warning, so that window slipped by one point
  let stop = settle + (2 * points + 2) * step

  * step 5 dB through the small-signal powers, 2 dB up to 0.4 dB of compression, then 1 dB
  * Each mode stops 1.5 dB into compression, or at 0 dBm.
  let pin = -50
  while pin < 0.5
    let amplitude = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
    alter vtone sin = [ 0 $&amplitude $&frequency ]
    tran $&step $&stop $&settle $&step

    * take the fundamental of each window by a single-bin DFT
    let last = length(time) - 1
    let time_window = time[last - points + 1, last]
    let source_window = v(source)[last - points + 1, last]
    let out_window = v(rfout)[last - points + 1, last]
    let time_before = time[last - 2 * points + 1, last - points]
    let out_before = v(rfout)[last - 2 * points + 1, last - points]
    let source_v = 2 * sqrt(mean(source_window * cos(omega * time_window))^2 + mean(source_window * sin(omega * time_window))^2)
    let out_v = 2 * sqrt(mean(out_window * cos(omega * time_window))^2 + mean(out_window * sin(omega * time_window))^2)
    let out_before_v = 2 * sqrt(mean(out_before * cos(omega * time_before))^2 + mean(out_before * sin(omega * time_before))^2)
    echo "$mode $&pin $&source_v $&out_v $&out_before_v" >> p1db.txt

    let gain = 20 * log10(out_v / source_v)
    if pin < -49.5
      let reference = gain
    end
    let compression = reference - gain
    destroy $curplot
    if compression > 1.5
      break
    end
    if pin < -39.5
      let pin = pin + 5
    else
      if compression < 0.4
        let pin = pin + 2
      else
        let pin = pin + 1
      end
    end
  end
end
.endc
.end
