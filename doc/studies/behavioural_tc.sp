* A model tc1 on a plain resistor and on one whose r is an expression of v(), in ngspice

Va a 0 dc 1.1 ac 1
Ra a 0 resbody r = {1000}
Vb b 0 dc 1.1 ac 1
Rb b 0 resbody r = {1000 * (1 + 0 * v(b))}
.model resbody r tc1 = -2.47e-3 tnom = 25

.control
set num_threads=1
foreach celsius 25 85
  option temp = $celsius
  ac lin 1 1e6 1e6
  let plain = mag(1 / i(va))
  let expression = mag(1 / i(vb))
  echo "behavioural_tc $celsius $&plain $&expression"
end
.endc
.end
