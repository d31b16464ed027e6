Shaper OTA loop gain in the stage 2 setting: differential and common-mode margins, with and without the output load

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
* Tian's probe: a series voltage and then a shunt current at each output,
* with opposite signs for the differential loop and equal signs for the
* common-mode loop. The sense pins are on the far side of the probes, so the
* common-mode run opens the sensing loop and the path through the inputs
* together.
set sweep = "dec 100 1 10g"
foreach sign -1 1
  if $sign < 0
    set mode = dm
  else
    set mode = cm
  end
  foreach copy unloaded loaded
    alter vprobe_{$copy}_p acmag = 1
    alter vprobe_{$copy}_n acmag = $sign
  end
  ac $sweep
  set voltage = $curplot
  foreach copy unloaded loaded
    alter vprobe_{$copy}_p acmag = 0
    alter vprobe_{$copy}_n acmag = 0
    alter iprobe_{$copy}_p acmag = 1
    alter iprobe_{$copy}_n acmag = $sign
  end
  ac $sweep
  foreach copy unloaded loaded
    alter iprobe_{$copy}_p acmag = 0
    alter iprobe_{$copy}_n acmag = 0
  end

* loop gain of each copy from the two runs, each of which injects 2 A in its mode
  foreach loaded 0 1
    if $loaded = 0
      set copy = unloaded
      set name = $mode
    else
      set copy = loaded
      set name = {$mode}_loaded
    end
    let returned = {$voltage}.v({$copy}_out_p) + $sign * {$voltage}.v({$copy}_out_n)
    let sent = {$voltage}.v({$copy}_fb_p) + $sign * {$voltage}.v({$copy}_fb_n)
    let driver = vprobe_{$copy}_p#branch + $sign * vprobe_{$copy}_n#branch
    let injected = 2
    let by_voltage = -returned / sent
    let inward = injected - driver

* Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) with Ti = driver / inward, written
* without dividing by inward, which is zero where the loop opens at a gate
    let loop = (by_voltage * driver - inward) / (by_voltage * inward + driver + 2 * inward)

* crossover and gain margin, interpolated in log frequency
* The crossover is the first fall of |T| through one, and the gain margin is
* read at the first fall of the phase through -180 degrees.
    let magnitude = db(loop)
    let phase = 180 / pi * cph(loop)
    let octave = log10(real(frequency))
    let last = length(loop) - 1
    let above = magnitude >= 0
    let falls = above[0, last - 1] * (1 - above[1, last])
    let first_fall = vecmin(falls * vector(last) + (1 - falls) * 1e9)
    let lagging = phase <= -180
    let falls = (1 - lagging[0, last - 1]) * lagging[1, last]
    let first_lag = vecmin(falls * vector(last) + (1 - falls) * 1e9)
    set gain_found = 0
    set phase_found = 0
    if first_fall < 1e9
      set here = "$&first_fall"
      let next = first_fall + 1
      set next = "$&next"
      let part = magnitude[$here] / (magnitude[$here] - magnitude[$next])
      let crossover = 10 ^ (octave[$here] + part * (octave[$next] - octave[$here])) / 1e6
      let margin = 180 + phase[$here] + part * (phase[$next] - phase[$here])
      set gain_found = 1
    end
    if first_lag < 1e9
      set here = "$&first_lag"
      let next = first_lag + 1
      set next = "$&next"
      let part = (phase[$here] + 180) / (phase[$here] - phase[$next])
      let gain_margin = -(magnitude[$here] + part * (magnitude[$next] - magnitude[$here]))
      set phase_found = 1
    end

* A loop that is positive feedback at the lowest frequency prints nothing,
* because its phase would read as a margin near 360 degrees.
    if abs(phase[0]) >= 90
      echo ota_loop: $name loop is not negative feedback at the lowest frequency
    else
      if $gain_found = 1
        echo "pm_{$name}_deg = $&margin"
        echo "fc_{$name}_mhz = $&crossover"
        if $phase_found = 1
          echo "gain_margin_{$name}_db = $&gain_margin"
        end
      else
        echo ota_loop: $name loop gain never falls through one
      end
    end
  end
end
.endc
.end
