* Behavioural stand-in of shaper_ota for running its benches by hand

* defaults, overridden by later .param lines
.param standin_gain=1e4 standin_gbw=300e6 standin_high=0.75 standin_low=0.75
.param standin_offset=0 standin_shift=0 standin_mirror=300
.param standin_white=1 standin_colour=1 standin_corner=3e6

.subckt shaper_ota inp inn outp outn sense_p sense_n iref vdd vss
* the sense pins carry no loop here
Rsense sense_p sense_n 1g

* bias: iref through a resistive diode, copied into the supply current
Vsense vdd top 0
Rdiode top iref 70k noisy=0
Fsupply vdd vss Vsense {standin_mirror}

* input noise and offset
* The white part is a resistor in series with inp. The coloured part is a
* second resistor shunted by a capacitor (a pole at standin_corner), added
* through a buffer so that its noise is the only thing it brings.
Rwhite inp noisy {standin_white}
Rcolour colour vss {standin_colour}
Ccolour colour vss {1 / (6.283185307179586 * standin_corner * standin_colour)}
Ecolour shifted noisy colour vss 1
Voffset shifted sensed {standin_offset}

* one pole, gain standin_gain, unity gain at standin_gbw
Gstage vss drive sensed inn 1m
Rstage drive vss {standin_gain * 1k} noisy=0
Cstage drive vss {1m / (6.283185307179586 * standin_gbw)}

* outputs clip softly, outp at standin_high above the common mode and outn at
* standin_low below it
Boutp outp vss v = v(vdd, vss) / 2 + {standin_shift} + {standin_high} * tanh(v(drive, vss) / (2 * {standin_high}))
Boutn outn vss v = v(vdd, vss) / 2 + {standin_shift} - {standin_low} * tanh(v(drive, vss) / (2 * {standin_low}))

.ends shaper_ota
