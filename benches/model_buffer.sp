Scila model buffer: sf_buffer alone into the mixer load, at five DC levels of d across the codes

.csparam level_low={level_low}
.csparam level_high={level_high}

* BUFFER AND ITS BIAS
vsupply vdd 0 dc {vdd}
ven bias_en 0 dc {vdd}
vin d 0 dc {level_low} ac 1
xbias bias_en vb ibuf idac vdd 0 bias_cgm
xbuf d rf_out ibuf vdd 0 sf_buffer
rload rf_out 0 200
cload rf_out 0 150f

* REFERENCE LOADS
* MB at vb and the four-unit DAC diode at idac, as in the buffer's own two-tone bench
xmb vb vb 0 0 sg13_lv_nmos w=0.86u l=0.13u ng=1 ad=0.292p as=0.292p pd=2.4u ps=2.4u
xpr0 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr1 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr2 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr3 idac idac vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.option method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit
let index = 0
while index < 5
  let level = level_low + index * (level_high - level_low) / 4
  alter vin dc = level
  ac lin 1 5.5e9 5.5e9
  echo "==== level $&index"
  let abuf = v(rf_out) / v(d)
  print real(abuf) imag(abuf)
  let index = index + 1
end
quit
.endc

.end
