Scila model blocks: y_sc and z_d at every code, drives and transfers at codes 0, 16 and 31, in the mode from low

.include $ROOT/benches/port_fixture.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/iip3_chain.spice
.option method=gear reltol=1e-4
.csparam logic_high={vdd}

ven bias_en 0 dc {vdd}

* D AT AC GROUND WHILE RSHORT IS CLOSED
* The 1 F capacitor passes no DC, so every analysis keeps the chain's own operating point.
cshort xdut.d dshort 1
vshort dshort dswitch dc 0
rshort dswitch 0 1e15

.control
set num_threads=1
set noaskquit

* EVERY CODE
let code = 0
while code < 32
  alter vbit0 dc = logic_high * (code % 2)
  alter vbit1 dc = logic_high * (floor(code / 2) % 2)
  alter vbit2 dc = logic_high * (floor(code / 4) % 2)
  alter vbit3 dc = logic_high * (floor(code / 8) % 2)
  alter vbit4 dc = logic_high * (floor(code / 16) % 2)
  op
  echo "==== code $&code"
  let idd = -i(vsupply)
  let vd = v(xdut.d)
  let va = v(xdut.xstage.va)
  print idd vd va

  * short-circuit transadmittance into d
  alter rshort resistance = 1e-6
  alter vtone1 ac = 1
  ac lin 1 5.5e9 5.5e9
  let ysc = i(vshort) / v(rf_in)
  print real(ysc) imag(ysc)
  alter rshort resistance = 1e15
  alter vtone1 ac = 0

  * impedance at d with the port at AC ground; the injection pulls current out of d
  alter rsource resistance = 1e-6
  alter iinject_auxiliary ac = 1
  ac lin 1 5.5e9 5.5e9
  let zd = -v(xdut.d)
  print real(zd) imag(zd)
  alter rsource resistance = 50
  alter iinject_auxiliary ac = 0

  * CODES 0, 16 AND 31
  if code = 0 | code = 16 | code = 31
    echo "==== gain code $&code"

    * drain currents to d with the port terminated
    alter iinject_auxiliary ac = 1
    ac lin 1 5.5e9 5.5e9
    let taux = v(xdut.d)
    print real(taux) imag(taux)
    alter iinject_auxiliary ac = 0
    alter iinject_main ac = 1
    ac lin 1 5.5e9 5.5e9
    let tmain = v(xdut.d)
    print real(tmain) imag(tmain)
    alter iinject_main ac = 0

    * the chain as the ac bench sees it, and the drives per volt at rf_in
    alter vtone1 ac = 1
    ac lin 1 5.5e9 5.5e9
    let chain = v(rf_out) / v(rf_in)
    let port = v(rf_in)
    let ddrain = v(xdut.d) / v(rf_in)
    let dmain = (v(xdut.xstage.g) - v(xdut.s)) / v(rf_in)
    let daux = v(xdut.xstage.ga) / v(rf_in)
    print real(chain) imag(chain) real(port) imag(port) real(ddrain) imag(ddrain)
    print real(dmain) imag(dmain) real(daux) imag(daux)

    * drives at each tone
    ac lin 1 5.45e9 5.45e9
    let port_f1 = v(rf_in)
    let dmain_f1 = (v(xdut.xstage.g) - v(xdut.s)) / v(rf_in)
    let daux_f1 = v(xdut.xstage.ga) / v(rf_in)
    let ddrain_f1 = v(xdut.d) / v(rf_in)
    print real(port_f1) imag(port_f1) real(dmain_f1) imag(dmain_f1)
    print real(daux_f1) imag(daux_f1) real(ddrain_f1) imag(ddrain_f1)
    ac lin 1 5.55e9 5.55e9
    let port_f2 = v(rf_in)
    let dmain_f2 = (v(xdut.xstage.g) - v(xdut.s)) / v(rf_in)
    let daux_f2 = v(xdut.xstage.ga) / v(rf_in)
    let ddrain_f2 = v(xdut.d) / v(rf_in)
    print real(port_f2) imag(port_f2) real(dmain_f2) imag(dmain_f2)
    print real(daux_f2) imag(daux_f2) real(ddrain_f2) imag(ddrain_f2)
    alter vtone1 ac = 0

    * drain currents to rf_out at each IM3 product
    alter iinject_auxiliary ac = 1
    ac lin 1 5.35e9 5.35e9
    let oaux_low = v(rf_out)
    print real(oaux_low) imag(oaux_low)
    ac lin 1 5.65e9 5.65e9
    let oaux_high = v(rf_out)
    print real(oaux_high) imag(oaux_high)
    alter iinject_auxiliary ac = 0
    alter iinject_main ac = 1
    ac lin 1 5.35e9 5.35e9
    let omain_low = v(rf_out)
    print real(omain_low) imag(omain_low)
    ac lin 1 5.65e9 5.65e9
    let omain_high = v(rf_out)
    print real(omain_high) imag(omain_high)
    alter iinject_main ac = 0
  end
  let code = code + 1
end
quit
.endc

.end
