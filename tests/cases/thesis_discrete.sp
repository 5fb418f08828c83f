* Discrete circuit of A Photodetecting Device That Rejects Ambient Light, figure 2.1
* Amplifiers are VCVS of gain {gain}. The current source injects Id into node 2, as
* the thesis's equation 1 counts it. Prints, for each case, the transfer Vout/Id at
* ten frequencies (re_K, im_K at freq_K), the corner at R4/sqrt(2) and V9/Id at DC,
* and writes the transfer from 10 Hz to 1 MHz to thesis_CASE.data.

.param r1 = 1meg r2 = 1meg gain = 1e9
iin 0 2 dc 1u ac 1
r4 2 6 10meg
e1 6 0 0 2 {gain}
r3 9 2 10k
r1 6 8 {r1}
c1 8 0 0.01u
r2 7 0 {r2}
c2 7 9 0.01u
e2 9 0 8 7 {gain}

.control
set frequencies = ( 100 300 1e3 3e3 10e3 16e3 30e3 100e3 300e3 1e6 )
set cases = ( matched built finite )
set case_r1 = ( 1meg 0.99meg 1meg )
set case_r2 = ( 1meg 1.01meg 1meg )
set case_gain = ( 1e9 1e9 2900 )
let c = 1
foreach case $cases
  alterparam r1 = $case_r1[$&c]
  alterparam r2 = $case_r2[$&c]
  alterparam gain = $case_gain[$&c]
  reset

  op
  let v9_per_a = v(9)/1e-6
  echo "{$case}_v9_per_a = $&v9_per_a"
  destroy all

  let k = 0
  foreach f $frequencies
    ac lin 1 $f $f
    let re = real(v(6))
    let im = imag(v(6))
    echo "{$case}_freq_$&k = $f"
    echo "{$case}_re_$&k = $&re"
    echo "{$case}_im_$&k = $&im"
    destroy all
    let k = k + 1
  end

  ac dec 20 10 1e6
  wrdata thesis_{$case}.data v(6)
  meas ac {$case}_corner_hz when vm(6)=7.0710678e6 cross=1
  destroy all
  let c = c + 1
end
.endc
.end
