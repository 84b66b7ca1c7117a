Scila model trim conditions: MA's gate level at every code, drives and transfers at the search's first code

.include $ROOT/benches/port_fixture.spice
.include $ROOT/cells/lna_stage.spice
.include $ROOT/cells/scila_lna.spice
.include $ROOT/benches/iip3_chain.spice
.option method=gear reltol=1e-4
.csparam logic_high={vdd}
.csparam first={code}

ven bias_en 0 dc {vdd}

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
  let va = v(xdut.xstage.va)
  print va
  let code = code + 1
end

* DRIVES AND TRANSFERS
let code = first
alter vbit0 dc = logic_high * (code % 2)
alter vbit1 dc = logic_high * (floor(code / 2) % 2)
alter vbit2 dc = logic_high * (floor(code / 4) % 2)
alter vbit3 dc = logic_high * (floor(code / 8) % 2)
alter vbit4 dc = logic_high * (floor(code / 16) % 2)
echo "==== first code $&code"
alter vtone1 ac = 1
ac lin 1 5.5e9 5.5e9
let dmain = v(xdut.xstage.g) - v(xdut.s)
let daux = v(xdut.xstage.ga)
print real(dmain) imag(dmain) real(daux) imag(daux)
alter vtone1 ac = 0
alter iinject_main ac = 1
ac lin 1 5.5e9 5.5e9
let tmain = v(xdut.d)
print real(tmain) imag(tmain)
alter iinject_main ac = 0
alter iinject_auxiliary ac = 1
ac lin 1 5.5e9 5.5e9
let taux = v(xdut.d)
print real(taux) imag(taux)
quit
.endc

.end
