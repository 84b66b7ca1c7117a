Scila bias start-up: reference run forced into its operating point

.include startup_rig.spice

VFORCED forced 0 {vdd}
RFORCED forced supplyforced 0.5
XFORCED supplyforced supplyforced 0 startup_rig

* START-UP PATH HELD OFF
* The bench holds the start-up gate at vss, so XS1 never conducts and this state is not
* reached through the start-up path under test.
VHOLD xforced.xbias.ns 0 0

* NODESETS
* Near the running state at every corner, so that plain Newton iteration converges on it
* and not on the zero-current state, with no gmin, source or transient stepping.
.nodeset v(supplyforced)={vdd} v(xforced.feed)={vdd} v(xforced.en)={vdd} v(xforced.t4)={vdd}
+ v(xforced.xstage.vcas)={vdd} v(xforced.d)={vdd-0.01} v(xforced.xbuf.g)={vdd-0.01}
+ v(xforced.xbias.np)={vdd-0.5} v(xforced.idac)={vdd-0.47} v(xforced.xstage.xcore.x)={vdd-0.7}
+ v(xforced.xbuf.s)={vdd-0.75} v(xforced.xbias.pg)={vdd-0.48}
+ v(xforced.xbias.nb)=0.5 v(xforced.xbias.nc)=0.75 v(xforced.xbias.nx)=0.3 v(xforced.xbias.nr)=0.11
+ v(xforced.xbias.sd1)=0.15 v(xforced.xbias.sd2)=0.09 v(xforced.xbias.sd3)=0.055 v(xforced.xbias.sd4)=0.025
+ v(xforced.vb)=0.97 v(xforced.xstage.g)=0.97 v(xforced.ibuf)=0.78
+ v(xforced.xstage.va)=0.37 v(xforced.xstage.ga)=0.37 v(xforced.xbias.vx)=0.28 v(xforced.xbias.vy)=0.39

.control
set num_threads=1
op
let main_forced = i(v.xforced.vmain)
let buf_forced = i(v.xforced.vbuf)
let dac_forced = i(v.xforced.vdac)
print main_forced buf_forced dac_forced
rusage totiter
.endc

.end
