* Rajir injection loop gain, broken at the OTA output

* Supply the cell and its references
vdd vdd 0 {vdd}
iamp vdd iamp 200n
ramp vdd iamp 100meg
iamp2 vdd iamp2 200n
ramp2 vdd iamp2 100meg
iibref ibref 0 2u
ribref ibref 0 100meg

* Open the loop at out, the port between rajir_ota and rajir_bdi, with two copies at one
* operating point. In the first, out is driven from vgate through rgate, open while the
* loop settles and 1 mohm for the AC run, so v(in)/v(out) is the follower with its real
* load. In the second, the OTA's in pin is driven, so v(out_ota)/v(in_ota) is the OTA with
* its own load. The loop gain is the negative product of the two.

* Follower copy: the injection loop with its IB source, pixel switch, bolometer and mirror
xbias vdd 0 iamp vbn vbpc rajir_bias
xota vdd 0 hold in vbn ota_en out rajir_ota
xbdi vdd 0 in out vbn acq_en x acq rajir_bdi
xib vdd 0 ibref ibsec[3] ibsec[2] ibsec[1] ibsec[0] ibout rajir_ibsrc
vib ibout in 0
vis xmir x 0
xmirror vdd xmir imir vbpc rajir_mirror
xpix vdd 0 sel[15] sel[14] sel[13] sel[12] sel[11] sel[10] sel[9] sel[8] sel[7] sel[6] sel[5] sel[4]
+ sel[3] sel[2] sel[1] sel[0] pix[15] pix[14] pix[13] pix[12] pix[11] pix[10] pix[9] pix[8]
+ pix[7] pix[6] pix[5] pix[4] pix[3] pix[2] pix[1] pix[0] in rajir_pixsel
cacq acq 0 5f
cwire in 0 40f
vgate gate_a 0 0
rgate gate_a out 1e15

* OTA copy: in driven, out loaded by an injection leaf whose x has its own mirror
xbias2 vdd 0 iamp2 vbn2 vbpc2 rajir_bias
xota2 vdd 0 hold in_ota vbn2 ota_en out_ota rajir_ota
xbdi2 vdd 0 in_ota out_ota vbn2 acq_en x_ota acq_ota rajir_bdi
vin_ota in_ota 0 0.3
xmirror2 vdd x_ota imir2 vbpc2 rajir_mirror
cacq2 acq_ota 0 5f

* Load the mirrors with the integrator's input level
vint imir_a 0 0.25
rint imir_a imir 1k
rint2 imir_a imir2 1k

* Bolometers: the case's RB on pixel 0, the others idle
vbolo pix[0] bolo 0
rbolo bolo 0 200k
cbolo pix[0] 0 30f
ridle1 pix[1] 0 200k
ridle2 pix[2] 0 200k
ridle3 pix[3] 0 200k
ridle4 pix[4] 0 200k
ridle5 pix[5] 0 200k
ridle6 pix[6] 0 200k
ridle7 pix[7] 0 200k
ridle8 pix[8] 0 200k
ridle9 pix[9] 0 200k
ridle10 pix[10] 0 200k
ridle11 pix[11] 0 200k
ridle12 pix[12] 0 200k
ridle13 pix[13] 0 200k
ridle14 pix[14] 0 200k
ridle15 pix[15] 0 200k

* Hold level, set by the control section for each case
vhold hold_a 0 0.4
rhold hold_a hold 1k

* Drive the controls through 1 kohm: OTA on, digitiser off, section and pixel 0 per case
vota ota_a 0 {vdd}
rota ota_a ota_en 1k
vacq acq_a 0 0
racq acq_a acq_en 1k
vsec0 sec_a0 0 0
rsec0 sec_a0 ibsec[0] 1k
vsec1 sec_a1 0 0
rsec1 sec_a1 ibsec[1] 1k
vsec2 sec_a2 0 0
rsec2 sec_a2 ibsec[2] 1k
vsec3 sec_a3 0 0
rsec3 sec_a3 ibsec[3] 1k
vsel sel_on 0 {vdd}
rsel0 sel_on sel[0] 1k
rsel1 0 sel[1] 1k
rsel2 0 sel[2] 1k
rsel3 0 sel[3] 1k
rsel4 0 sel[4] 1k
rsel5 0 sel[5] 1k
rsel6 0 sel[6] 1k
rsel7 0 sel[7] 1k
rsel8 0 sel[8] 1k
rsel9 0 sel[9] 1k
rsel10 0 sel[10] 1k
rsel11 0 sel[11] 1k
rsel12 0 sel[12] 1k
rsel13 0 sel[13] 1k
rsel14 0 sel[14] 1k
rsel15 0 sel[15] 1k

.control
set num_threads=1

* Remove the data of an earlier run, which the post script would otherwise read
shell rm -f loop_*.dat

op
let value = v(vdd)
set vdd_v = "$&value"

foreach rb_k 130 200 383 610
  * Select the section that belongs to this RB, and its pedestal in codes
  alter vsec0 dc = 0
  alter vsec1 dc = 0
  alter vsec2 dc = 0
  alter vsec3 dc = 0
  if $rb_k = 130
    alter vsec3 dc = $vdd_v
    set codes = 116
    set ib_v = 2.489u
  end
  if $rb_k = 200
    alter vsec2 dc = $vdd_v
    set codes = 112
    set ib_v = 1.740u
  end
  if $rb_k = 383
    alter vsec1 dc = $vdd_v
    set codes = 110
    set ib_v = 1.162u
  end
  if $rb_k = 610
    alter vsec0 dc = $vdd_v
    set codes = 111
    set ib_v = 0.734u
  end
  let value = $rb_k * 1000
  set rb_v = "$&value"
  alter rbolo = $rb_v

  foreach full 0 1 2
    * Slot: IS at the pedestal and at full scale. Search: the trip digitiser on and IS
    * at zero, where the replica closes the loop at the trip current.
    alter vacq dc = 0
    if $full = 0
      set mode = ped
      let value = $codes * 97.65625u / $rb_v
    end
    if $full = 1
      set mode = fs
      let value = 180n
    end
    if $full = 2
      set mode = trip
      alter vacq dc = $vdd_v
      let value = 0
    end
    set is_target = "$&value"

    * Close the loop, start from the nominal IB and trim the hold until IS is on target
    alter rgate = 1e15
    alter vgate ac = 0
    alter vin_ota ac = 0
    save all
    let value = ($ib_v + $is_target) * $rb_v
    set hold_v = "$&value"
    * Start from the IB measured here: below the trip the search case responds to nothing
    alter vhold dc = $hold_v
    op
    let value = (i(vib) + $is_target) * $rb_v
    set hold_v = "$&value"

    * Trim on the injection current in a slot, and in the search on what the bolometer
    * draws beyond IB, since the replica's current returns through the sink
    repeat 12
      alter vhold dc = $hold_v
      op
      if $full = 2
        let is_amp = i(vbolo) - i(vib)
      else
        let is_amp = i(vis)
      end
      let value = $hold_v + ($is_target - is_amp) * $rb_v
      set hold_v = "$&value"
    end
    alter vhold dc = $hold_v
    op
    if $full = 2
      let is_amp = i(vbolo) - i(vib)
    else
      let is_amp = i(vis)
    end
    let is_na = is_amp * 1e9
    let is_error = abs(is_amp - $is_target) / max(abs($is_target), 10n)
    echo "is_{$rb_k}k_{$mode}_na = $&is_na"

    * Open the loop at the operating point just found and write the loop gain
    if is_error < 0.02
      let value = v(out)
      alter vgate dc = $&value
      let value = v(in)
      alter vin_ota dc = $&value
      alter rgate = 1m
      alter vgate ac = 1
      alter vin_ota ac = 1
      save v(in) v(out) v(in_ota) v(out_ota)
      ac dec 20 10 100meg
      let loop_gain = -(v(out_ota) / v(in_ota)) * (v(in) / v(out))
      let gain_re = real(loop_gain)
      let gain_im = imag(loop_gain)
      wrdata loop_{$rb_k}k_{$mode}.dat gain_re gain_im
    else
      echo "loop bench: IS missed its target by more than 2 % at {$rb_k} kohm, $mode"
    end
  end
end
.endc
.end
