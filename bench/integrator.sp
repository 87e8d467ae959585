* integrator: excess phase of a balanced integrator with 13-segment resistors and an ideal amplifier
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../netlist/lsf_mosres_w0p42_l20_n13.spice
.include ../netlist/lsf_quad_w0p42_l20_n13.spice

* The wells sit on vwell, the design's choice, here VCM
.param vcm=0.9 vwell=0.9 cint=20p gain=1e6
.param ftarget=100 ftop=125 fmeasure=100
.param ccomp_2t_ff=120 ccomp_ff=13 ioffset=50p
.csparam ftarget={ftarget}
.csparam ftop={ftop}
.csparam fmeasure={fmeasure}
.csparam cint={cint}
.csparam ioffset={ioffset}
.option reltol=1e-5 abstol=1e-15 vntol=1e-9

* Study fixture, never signed off
* The amplifier is an ideal differential E source per side, and the
* integrating capacitors cross to the opposite output so that the
* differential response is +G / (s C), a phase of -90 degrees. The gain is
* AC coupled below 1 mHz, because at DC a gain of 1e6 on a virtual ground
* held only by the resistors stops the op point converging.
.subckt fixture sump sumn outp outn cm
esense sense 0 sump sumn 1
cblock sense coupled 1n
rblock coupled 0 1t
eoutp outp cm coupled 0 {gain}
eoutn outn cm coupled 0 {-gain}
cintp sump outn {cint}
cintn sumn outp {cint}
.ends

vwell well 0 {vwell}
vcm cm 0 {vcm}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5
vgate gate 0 0.25
vgd gd 0 0
vgc gc 0 0.125

* Offset current into every virtual ground
* BSIM4 gives a segment a different distributed lag for VDS just above and
* just below zero, so a stray microvolt moves the phase by several percent.
* The measurement sets a small VDS one way and then the other and averages.
voffset offset 0 0
.subckt injector node offset
ginject 0 node offset 0 1
.ends

* Ideal resistor, unity gain at fmeasure
rp inp idealsump {1 / (2 * 3.141592653589793 * fmeasure * cint)}
rn inn idealsumn {1 / (2 * 3.141592653589793 * fmeasure * cint)}
xideal idealsump idealsumn idealoutp idealoutn cm fixture

* Two-transistor resistor
xresp inp twosump gate well lsf_mosres_w0p42_l20_n13
xresn inn twosumn gate well lsf_mosres_w0p42_l20_n13
xtwo twosump twosumn twooutp twooutn cm fixture

* Two-transistor resistor, compensated
* The lead capacitor sits in parallel with each resistor, from the input
* phase that the resistor carries, to cancel its -s Cp / 6 term. From the
* opposite phase it adds the same lag again. The value is Cp / 6 of one line
* at the tuned gate (0.72 pF at tt, 27 C).
xcompresp inp compsump gate well lsf_mosres_w0p42_l20_n13
xcompresn inn compsumn gate well lsf_mosres_w0p42_l20_n13
ccompp inp compsump {ccomp_2t_ff * 1f}
ccompn inn compsumn {ccomp_2t_ff * 1f}
xcomp compsump compsumn compoutp compoutn cm fixture

* Quad
xquad inp inn quadsump quadsumn gd gc well well 0 lsf_quad_w0p42_l20_n13
xquadfix quadsump quadsumn quadoutp quadoutn cm fixture

* Quad, compensated
* Parallel with the direct pair. The value is (CpA - CpB) / 6, the direct and
* cross channel capacitance to gate and well at tt, 27 C and VC = 0.125 V.
* The sizing's own pick in layout/sizes.tcl also weighs the OTA terms, so it
* differs. Pass it with -params ccomp_ff=VALUE, negative for the cross kind.
xquadcomp inp inn qcompsump qcompsumn gd gc well well 0 lsf_quad_w0p42_l20_n13
cqcompp inp qcompsump {ccomp_ff * 1f}
cqcompn inn qcompsumn {ccomp_ff * 1f}
xqcompfix qcompsump qcompsumn qcompoutp qcompoutn cm fixture

xoffset1 idealsump offset injector
xoffset2 idealsumn offset injector
xoffset3 twosump offset injector
xoffset4 twosumn offset injector
xoffset5 compsump offset injector
xoffset6 compsumn offset injector
xoffset7 quadsump offset injector
xoffset8 quadsumn offset injector
xoffset9 qcompsump offset injector
xoffset10 qcompsumn offset injector

.control
* Phase error in degrees, positive for lag
define lag(vp, vn) -90 - 180 * phase(vp - vn) / pi

foreach pass 1 2
  if $pass = 1
    set hertz = $&ftarget
    set suffix = ""
  else
    set hertz = $&ftop
    set suffix = "_top"
  end

  * Gate of the two-transistor resistor
  * G falls as the gate rises, so a gain above one moves the gate up.
  set low = 0
  set high = 0.8
  repeat 30
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter vgate dc = $middle
    ac lin 1 $hertz $hertz
    let magnitude = abs(v(twooutp) - v(twooutn))
    if magnitude > 1
      set low = $middle
    else
      set high = $middle
    end
  end
  set gate = $middle

  * VC of the quad
  * The top of the range falls back to the largest G when the target is out of reach.
  set low = 0.01
  set high = 1.2
  alter vgc dc = $high
  ac lin 1 $hertz $hertz
  let magnitude = abs(v(quadoutp) - v(quadoutn))
  if magnitude < 1
    set middle = $high
  else
    repeat 30
      let middle = ($low + $high) / 2
      set middle = $&middle
      alter vgc dc = $middle
      ac lin 1 $hertz $hertz
      let magnitude = abs(v(quadoutp) - v(quadoutn))
      if magnitude > 1
        set high = $middle
      else
        set low = $middle
      end
    end
  end
  set control = $middle

  * Phases at the measuring frequency, virtual grounds raised
  alter vgate dc = $gate
  alter vgc dc = $control
  alter voffset dc = $&ioffset
  op
  let raised = 1e3 * (v(quadsump) - v(inp))
  set raised = $&raised
  ac lin 1 $&fmeasure $&fmeasure
  let unity = abs(v(quadoutp) - v(quadoutn)) * fmeasure
  set unity = $&unity
  let ideal = lag(v(idealoutp), v(idealoutn))
  set ideal = $&ideal
  let two = lag(v(twooutp), v(twooutn))
  set two = $&two
  let twocomp = lag(v(compoutp), v(compoutn))
  set twocomp = $&twocomp
  let quad = lag(v(quadoutp), v(quadoutn))
  set quad = $&quad
  let quadcomp = lag(v(qcompoutp), v(qcompoutn))
  set quadcomp = $&quadcomp

  * Virtual grounds lowered, then the mean
  alter voffset dc = -$&ioffset
  op
  let lowered = 1e3 * (v(quadsump) - v(inp))
  set lowered = $&lowered
  ac lin 1 $&fmeasure $&fmeasure
  let ideal = ($ideal + lag(v(idealoutp), v(idealoutn))) / 2
  let spreadtwo = ($two - lag(v(twooutp), v(twooutn))) / 2
  let two = ($two + lag(v(twooutp), v(twooutn))) / 2
  let twocomp = ($twocomp + lag(v(compoutp), v(compoutn))) / 2
  let spreadquad = ($quad - lag(v(quadoutp), v(quadoutn))) / 2
  let quad = ($quad + lag(v(quadoutp), v(quadoutn))) / 2
  let quadcomp = ($quadcomp + lag(v(qcompoutp), v(qcompoutn))) / 2
  alter voffset dc = 0
  echo "vg_2t{$suffix}_v = $gate"
  echo "vc_quad{$suffix}_v = $control"
  echo "f_unity_quad{$suffix}_hz = $unity"
  echo "offset_quad_raised{$suffix}_mv = $raised"
  echo "offset_quad_lowered{$suffix}_mv = $lowered"
  echo "phase_ideal{$suffix}_deg = $&ideal"
  echo "phase_2t{$suffix}_deg = $&two"
  echo "phase_2t_comp{$suffix}_deg = $&twocomp"
  echo "phase_quad{$suffix}_deg = $&quad"
  echo "phase_quad_comp{$suffix}_deg = $&quadcomp"
  echo "spread_2t{$suffix}_deg = $&spreadtwo"
  echo "spread_quad{$suffix}_deg = $&spreadquad"
end
.endc
.end
