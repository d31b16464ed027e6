Shaper OTA open-loop gain in the stage 2 setting: DC gain and gain-bandwidth, with and without the output load

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u
.param r3=2k r4=16k c4=0.956p

.include benches/hg_load.inc

Vdd vdd 0 {vdd}
Vss vss 0 0

* stage 1 output, held at the shaper common mode
Vsource source 0 {vdd/2}

* without load
Iref_unloaded iref_unloaded 0 {iref}
Xota_unloaded unloaded_in_p unloaded_in_n unloaded_out_p unloaded_out_n unloaded_fb_p unloaded_fb_n iref_unloaded vdd vss shaper_ota
R3p_unloaded source unloaded_in_p {r3}
R3n_unloaded source unloaded_in_n {r3}
Vprobe_unloaded_p unloaded_fb_p unloaded_out_p dc 0 ac 0
Vprobe_unloaded_n unloaded_fb_n unloaded_out_n dc 0 ac 0
Iprobe_unloaded_p 0 unloaded_fb_p dc 0 ac 0
Iprobe_unloaded_n 0 unloaded_fb_n dc 0 ac 0
R4p_unloaded unloaded_fb_p unloaded_in_n {r4}
C4p_unloaded unloaded_fb_p unloaded_in_n {c4}
R4n_unloaded unloaded_fb_n unloaded_in_p {r4}
C4n_unloaded unloaded_fb_n unloaded_in_p {c4}

* with load
Iref_loaded iref_loaded 0 {iref}
Xota_loaded loaded_in_p loaded_in_n loaded_out_p loaded_out_n loaded_fb_p loaded_fb_n iref_loaded vdd vss shaper_ota
R3p_loaded source loaded_in_p {r3}
R3n_loaded source loaded_in_n {r3}
Vprobe_loaded_p loaded_fb_p loaded_out_p dc 0 ac 0
Vprobe_loaded_n loaded_fb_n loaded_out_n dc 0 ac 0
Iprobe_loaded_p 0 loaded_fb_p dc 0 ac 0
Iprobe_loaded_n 0 loaded_fb_n dc 0 ac 0
R4p_loaded loaded_fb_p loaded_in_n {r4}
C4p_loaded loaded_fb_p loaded_in_n {c4}
R4n_loaded loaded_fb_n loaded_in_p {r4}
C4n_loaded loaded_fb_n loaded_in_p {c4}
Xseries_p loaded_fb_p hg_p vss sky130_fd_pr__res_high_po_5p73 l=2.25
Xseries_n loaded_fb_n hg_n vss sky130_fd_pr__res_high_po_5p73 l=2.25
Xpads hg_p hg_n vss hg_load

.control
* The open-loop gain is the differential loop gain over the feedback factor
* of the network as it stands, so the OTA sees its real load. The feedback
* factor is read in the voltage run as the input over the output voltage of
* the network, which includes the OTA's own input capacitance. GBW here is
* the unity-gain frequency of that loaded gain, not A0 times its first pole.
set sweep = "dec 100 1 10g"
foreach copy unloaded loaded
  alter vprobe_{$copy}_p acmag = 1
  alter vprobe_{$copy}_n acmag = -1
end
ac $sweep
set voltage = $curplot
foreach copy unloaded loaded
  alter vprobe_{$copy}_p acmag = 0
  alter vprobe_{$copy}_n acmag = 0
  alter iprobe_{$copy}_p acmag = 1
  alter iprobe_{$copy}_n acmag = -1
end
ac $sweep

foreach loaded 0 1
  if $loaded = 0
    set copy = unloaded
    set name = ""
  else
    set copy = loaded
    set name = _loaded
  end

* loop gain by Tian's method, as in ota_loop
  let returned = {$voltage}.v({$copy}_out_p) - {$voltage}.v({$copy}_out_n)
  let sent = {$voltage}.v({$copy}_fb_p) - {$voltage}.v({$copy}_fb_n)
  let by_voltage = -returned / sent
  let driver = vprobe_{$copy}_p#branch - vprobe_{$copy}_n#branch
  let by_current = driver / (2 - driver)
  let loop = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)

* feedback factor and open-loop gain
  let feedback = -({$voltage}.v({$copy}_in_p) - {$voltage}.v({$copy}_in_n)) / sent
  let gain = loop / feedback

* unity-gain frequency: the first fall of |A| through one
  let magnitude = db(gain)
  let octave = log10(real(frequency))
  let last = length(gain) - 1
  let above = magnitude >= 0
  let falls = above[0, last - 1] * (1 - above[1, last])
  let first_fall = vecmin(falls * vector(last) + (1 - falls) * 1e9)

  if abs(180 / pi * cph(loop)[0]) >= 90
    echo ota_ac: the loop is not negative feedback at the lowest frequency
  else
    let dc_gain = magnitude[0]
    echo "a0{$name}_db = $&dc_gain"
    if first_fall < 1e9
      set here = "$&first_fall"
      let next = first_fall + 1
      set next = "$&next"
      let part = magnitude[$here] / (magnitude[$here] - magnitude[$next])
      let bandwidth = 10 ^ (octave[$here] + part * (octave[$next] - octave[$here])) / 1e6
      echo "gbw{$name}_mhz = $&bandwidth"
    else
      echo ota_ac: the open-loop gain never falls through one
    end
  end
end
.endc
.end
