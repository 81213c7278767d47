* AUTERN model bench, bank block run
* ------------------------------------------------------------------
* model_bank.spice: bank admittance at 400 MHz and harmonics, every code
* ------------------------------------------------------------------
.include board.spice

Vd    D DS dc 0 ac 0
Vdc   DS 0 dc {vdd} ac 1
Vvddl VDDL_S 0 {vddl}
Xsl   VDDL_S VDDL supply
Vt0   T0S 0 0
Vt1   T1S 0 0
Vt2   T2S 0 0
Vt3   T3S 0 0
Rt0   T0S TRIM0 10k
Rt1   T1S TRIM1 10k
Rt2   T2S TRIM2 10k
Rt3   T3S TRIM3 10k
Xbank D TRIM3 TRIM2 TRIM1 TRIM0 0 VDDL bank
.csparam vl = {vddl}

.control
set num_threads=1
* read by model/params.py
echo "code f_hz g_s b_s" > bank_ac.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let v0 = vl*b0
  alter vt0 dc = $&v0
  let v1 = vl*b1
  alter vt1 dc = $&v1
  let v2 = vl*b2
  alter vt2 dc = $&v2
  let v3 = vl*b3
  alter vt3 dc = $&v3
  * The harmonics are swept too, because the off plates' loss moves with frequency and a
  * series R-C fitted at 400 MHz alone would put it all in series.
  ac lin 5 400meg 2g
  let y = -i(vd)
  let fr = real(frequency)
  let k = 0
  while k < length(fr)
    let fk = fr[k]
    let gk = real(y[k])
    let bk = imag(y[k])
    echo "$code $&fk $&gk $&bk" >> bank_ac.txt
    let k = k + 1
  end
end
.endc
.end
