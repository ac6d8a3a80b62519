* DEFF_1 sizing: setup, hold and clock-to-Q at both clock edges on the schematic
* A corner deck sets .lib, vdd and .temp and includes this file. CLK and D come
* from 60 ps source ramps through two INV_1 each, and Q drives four INV_1.

.options seed=1 noinit

* device widths in um, equal to the widths of the cell's CDL
.param w_mn1=0.65 w_mp1=0.87 w_mn2=0.865 w_mp2=0.87
.param w_mn3=0.42 w_mp3=0.87 w_mn4=0.55 w_mp4=0.87
.param w_mn5=0.42 w_mn6=0.42 w_mp5=0.42 w_mp6=0.42
.param w_mn7=0.865 w_mp7=0.42 w_mn8=0.865 w_mp8=0.65
.param w_mn9=0.42 w_mn10=0.42 w_mp9=0.42 w_mp10=0.42
.param w_mn11=0.42 w_mp11=0.42 w_mn12=0.42 w_mp12=0.42
.param w_mn13=0.865 w_mp13=0.87

* Sizing sweep at tt, each step applied on top of the one before it.
*   step                                                  window rise / fall
*   first widths of the CDL                               86.0 / 96.9 ps
*   MN1 MN2 0.865, MP1 0.87                               93.2 / 89.1 ps
*   MN3 0.865, MP3 0.42, MN7 0.42, MP7 0.87,
*   MP4 0.87, MN8 0.865                                   69.3 / 87.9 ps
*   MN4 0.55, MP8 0.65                                    73.4 / 81.2 ps
*   MN11 MP11 MN12 MP12 0.42                              56.3 / 76.2 ps
*   MN1 0.65, MN3 0.55                                    58.1 / 72.6 ps
*   MN13 0.865                                            55.6 / 72.6 ps
* 48 further sets around the fourth to sixth steps changed one to six widths each.
* None brought the falling-edge window below 71 ps, and the one at 71.2 ps
* (MN3 0.42) widened the rising-edge window to 61.5 ps, so the last set is kept.
* From that set, the input gates MP3 and MN7 moved from ckp to CLK itself, and
* MN3, MP3, MN7 and MP7 became 0.42, 0.87, 0.865 and 0.42 um. The windows are
* then 51.3 / 32.5 ps at tt and 76.2 / 58.2 ps at ss.

* Every diffusion is taken as 0.29 um long and unshared, which errs on the slow
* side of the layout.
.subckt DEFF_1 CLK D Q VGND VNB VPB VPWR
* clock buffer pair
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn1} l=0.15 ad={0.29*w_mn1} as={0.29*w_mn1} pd={2*w_mn1+0.58} ps={2*w_mn1+0.58}
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp1} l=0.15 ad={0.29*w_mp1} as={0.29*w_mp1} pd={2*w_mp1+0.58} ps={2*w_mp1+0.58}
XMN2 ckp ckb VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn2} l=0.15 ad={0.29*w_mn2} as={0.29*w_mn2} pd={2*w_mn2+0.58} ps={2*w_mn2+0.58}
XMP2 ckp ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp2} l=0.15 ad={0.29*w_mp2} as={0.29*w_mp2} pd={2*w_mp2+0.58} ps={2*w_mp2+0.58}
* latch a
XMN3 a1 ckb D VNB sky130_fd_pr__nfet_01v8 w={w_mn3} l=0.15 ad={0.29*w_mn3} as={0.29*w_mn3} pd={2*w_mn3+0.58} ps={2*w_mn3+0.58}
XMP3 a1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp3} l=0.15 ad={0.29*w_mp3} as={0.29*w_mp3} pd={2*w_mp3+0.58} ps={2*w_mp3+0.58}
XMN4 a2 a1 VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn4} l=0.15 ad={0.29*w_mn4} as={0.29*w_mn4} pd={2*w_mn4+0.58} ps={2*w_mn4+0.58}
XMP4 a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp4} l=0.15 ad={0.29*w_mp4} as={0.29*w_mp4} pd={2*w_mp4+0.58} ps={2*w_mp4+0.58}
XMN5 a1 ckp fa VNB sky130_fd_pr__nfet_01v8 w={w_mn5} l=0.15 ad={0.29*w_mn5} as={0.29*w_mn5} pd={2*w_mn5+0.58} ps={2*w_mn5+0.58}
XMN6 fa a2 VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn6} l=0.15 ad={0.29*w_mn6} as={0.29*w_mn6} pd={2*w_mn6+0.58} ps={2*w_mn6+0.58}
XMP5 a1 ckb fb VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp5} l=0.15 ad={0.29*w_mp5} as={0.29*w_mp5} pd={2*w_mp5+0.58} ps={2*w_mp5+0.58}
XMP6 fb a2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp6} l=0.15 ad={0.29*w_mp6} as={0.29*w_mp6} pd={2*w_mp6+0.58} ps={2*w_mp6+0.58}
* latch b
XMN7 b1 CLK D VNB sky130_fd_pr__nfet_01v8 w={w_mn7} l=0.15 ad={0.29*w_mn7} as={0.29*w_mn7} pd={2*w_mn7+0.58} ps={2*w_mn7+0.58}
XMP7 b1 ckb D VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp7} l=0.15 ad={0.29*w_mp7} as={0.29*w_mp7} pd={2*w_mp7+0.58} ps={2*w_mp7+0.58}
XMN8 b2 b1 VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn8} l=0.15 ad={0.29*w_mn8} as={0.29*w_mn8} pd={2*w_mn8+0.58} ps={2*w_mn8+0.58}
XMP8 b2 b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp8} l=0.15 ad={0.29*w_mp8} as={0.29*w_mp8} pd={2*w_mp8+0.58} ps={2*w_mp8+0.58}
XMN9 b1 ckb ga VNB sky130_fd_pr__nfet_01v8 w={w_mn9} l=0.15 ad={0.29*w_mn9} as={0.29*w_mn9} pd={2*w_mn9+0.58} ps={2*w_mn9+0.58}
XMN10 ga b2 VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn10} l=0.15 ad={0.29*w_mn10} as={0.29*w_mn10} pd={2*w_mn10+0.58} ps={2*w_mn10+0.58}
XMP9 b1 ckp gb VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp9} l=0.15 ad={0.29*w_mp9} as={0.29*w_mp9} pd={2*w_mp9+0.58} ps={2*w_mp9+0.58}
XMP10 gb b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp10} l=0.15 ad={0.29*w_mp10} as={0.29*w_mp10} pd={2*w_mp10+0.58} ps={2*w_mp10+0.58}
* output multiplexer and driver
XMN11 m ckp a2 VNB sky130_fd_pr__nfet_01v8 w={w_mn11} l=0.15 ad={0.29*w_mn11} as={0.29*w_mn11} pd={2*w_mn11+0.58} ps={2*w_mn11+0.58}
XMP11 m ckb a2 VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp11} l=0.15 ad={0.29*w_mp11} as={0.29*w_mp11} pd={2*w_mp11+0.58} ps={2*w_mp11+0.58}
XMN12 m ckb b2 VNB sky130_fd_pr__nfet_01v8 w={w_mn12} l=0.15 ad={0.29*w_mn12} as={0.29*w_mn12} pd={2*w_mn12+0.58} ps={2*w_mn12+0.58}
XMP12 m ckp b2 VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp12} l=0.15 ad={0.29*w_mp12} as={0.29*w_mp12} pd={2*w_mp12+0.58} ps={2*w_mp12+0.58}
XMN13 Q m VGND VNB sky130_fd_pr__nfet_01v8 w={w_mn13} l=0.15 ad={0.29*w_mn13} as={0.29*w_mn13} pd={2*w_mn13+0.58} ps={2*w_mn13+0.58}
XMP13 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_mp13} l=0.15 ad={0.29*w_mp13} as={0.29*w_mp13} pd={2*w_mp13+0.58} ps={2*w_mp13+0.58}
.ends

* INV_1 for shaping and load
.subckt inv a y vpwr vgnd
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends

* supply, and input ramps that the control block rewrites for every run
vdd vpwr 0 {vdd}
vck cks 0 pwl(0 0)
vd ds 0 pwl(0 0)

* two INV_1 stages shape each input
xck1 cks ckn vpwr 0 inv
xck2 ckn clk vpwr 0 inv
xd1 ds dn vpwr 0 inv
xd2 dn d vpwr 0 inv

* device under test and a load of four INV_1
xdut clk d q 0 0 vpwr vpwr DEFF_1
xl1 q z1 vpwr 0 inv
xl2 q z2 vpwr 0 inv
xl3 q z3 vpwr 0 inv
xl4 q z4 vpwr 0 inv

.save v(vpwr) v(clk) v(d) v(q)

.control
set num_threads=1
set ramp = 60e-12
set te = 1e-9
set tstop = 1.8e-9

op
let supply = v(vpwr)
set vdd = "$&supply"
let half = supply / 2
set half = "$&half"
echo "supply $vdd V"

* widths in use
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13
  let w = @m.xdut.xmn{$n}.msky130_fd_pr__nfet_01v8[w] * 1e6
  echo "width MN$n $&w um"
  let w = @m.xdut.xmp{$n}.msky130_fd_pr__pfet_01v8_hvt[w] * 1e6
  echo "width MP$n $&w um"
end
destroy all

* capture sequence: after the edges at 0.5 ns to 5.5 ns Q must read 1 0 1 1 0 1,
* so the rising edges at 2.5 and 4.5 ns and the falling edges at 1.5 and 5.5 ns
* each take a new D
alter @vck[pwl] = [ 0 0 0.5n 0 0.56n $vdd 1.5n $vdd 1.56n 0 2.5n 0 2.56n $vdd 3.5n $vdd 3.56n 0 4.5n 0 4.56n $vdd 5.5n $vdd 5.56n 0 ]
alter @vd[pwl] = [ 0 $vdd 1n $vdd 1.06n 0 2n 0 2.06n $vdd 4n $vdd 4.06n 0 5n 0 5.06n $vdd ]
tran 5p 6.5n
compose expected values 1 0 1 1 0 1
set capture_rise = pass
set capture_fall = pass
let i = 0
foreach edge rise fall rise fall rise fall
  let tsample = 1.4e-9 + i * 1e-9
  meas tran level find v(q) at=$&tsample
  if abs(level - expected[i] * $vdd) > 0.1 * $vdd
    set capture_$edge = fail
  end
  let i = i + 1
end
echo "capture rise $capture_rise"
echo "capture fall $capture_fall"
destroy all

* A trial clocks a prior edge at 0.2 ns to load the old value and then the edge
* under test at te. For setup, D moves to the new value at te - x and stays.
* For hold, D takes the new value at te - 0.4 ns and moves back at te + x.
* A trial passes when Q's last 50% crossing comes after the edge and at most
* 10% later than the settled clock-to-Q, and Q ends within 10% of vdd of the
* new value. Setup and hold are read between the 50% points of CLK and D at
* the cell's pins, at the smallest passing x.
let ref = vector(4)
let setup = vector(4)
let hold = vector(4)
set complete = 1

* mode 0 settled clock-to-Q (a setup trial at x = 0.4 ns), 1 setup, 2 hold
foreach mode 0 1 2
  foreach e 0 1
    foreach f 0 1
      if $e = 0
        set edge = rise
        set ck0 = $vdd
        set ck1 = 0
      else
        set edge = fall
        set ck0 = 0
        set ck1 = $vdd
      end
      if $f = 0
        set dir = rise
      else
        set dir = fall
      end
      let k = 2 * $e + $f
      set k = "$&k"
      if $mode = 2
        let kref = 2 * $e + 1 - $f
        let old = $vdd * (1 - $f)
      else
        let kref = k
        let old = $vdd * $f
      end
      let new = $vdd - old
      set kref = "$&kref"
      set old = "$&old"
      set new = "$&new"

      * two bracket trials, then ten halvings of the 0.7 ns span
      set pass = 400e-12
      set fail = -300e-12
      set margin = 0
      set bracket = 1
      set trials = 12
      if $mode = 0
        set trials = 1
      end
      set n = 0
      while $n < $trials
        if $n = 0
          set x = $pass
        else
          if $n = 1
            set x = $fail
          else
            let x = ($pass + $fail) / 2
            set x = "$&x"
          end
        end

        * trial waveforms
        if $mode = 2
          let t1 = $te - 400e-12
          let t2 = $te + $x
          set last = $old
        else
          let t1 = $te - $x
          let t2 = 20e-9
          set last = $new
        end
        let t1r = t1 + $ramp
        let t2r = t2 + $ramp
        alter @vck[pwl] = [ 0 $ck0 0.2n $ck0 0.26n $ck1 1n $ck1 1.06n $ck0 ]
        alter @vd[pwl] = [ 0 $old $&t1 $old $&t1r $new $&t2 $new $&t2r $last ]
        tran 5p $tstop

        * judgement
        meas tran tclk when v(clk)=$half cross=LAST
        meas tran td when v(d)=$half cross=LAST
        let tq = 0
        meas tran tq when v(q)=$half cross=LAST
        meas tran qend find v(q) at=1.78n
        let tcq = tq - tclk
        if $mode = 0
          let ref[$k] = tcq
          let bound = 1e-6
        else
          let bound = 1.1 * ref[$kref]
        end
        set ok = 0
        if tcq > 0 and tcq <= bound and abs(qend - $new) < 0.1 * $vdd
          set ok = 1
        end
        if $mode = 2
          let offset = td - tclk
        else
          let offset = tclk - td
        end
        set offset = "$&offset"
        let ps = tcq * 1e12
        set tcq = "$&ps"
        destroy all

        * bracket checks and bisection step
        if $n = 0 and $ok = 0
          set bracket = 0
        end
        if $n = 1 and $ok = 1
          set bracket = 0
        end
        if $ok = 1 and $n ne 1
          set pass = $x
          set margin = $offset
        end
        if $ok = 0 and $n > 1
          set fail = $x
        end
        let n = $n + 1
        set n = "$&n"
      end

      * report
      let ps = $margin * 1e12
      if $mode = 0
        if $bracket = 1
          echo "tcq $edge D_$dir $tcq ps"
        else
          set complete = 0
          echo "tcq $edge D_$dir fail"
        end
      else
        if $mode = 1
          let setup[$k] = $margin
          set name = setup
        else
          let hold[$k] = $margin
          set name = hold
        end
        if $bracket = 1
          echo "$name $edge D_$dir $&ps ps"
        else
          set complete = 0
          echo "$name $edge D_$dir none"
        end
      end
    end
  end
end

* setup plus hold of each edge, each term at its worse D direction
if $complete = 1
  let window = (vecmax(setup[0,1]) + vecmax(hold[0,1])) * 1e12
  echo "window rise $&window ps"
  let window = (vecmax(setup[2,3]) + vecmax(hold[2,3])) * 1e12
  echo "window fall $&window ps"
else
  echo "window rise none"
  echo "window fall none"
end
.endc
.end
