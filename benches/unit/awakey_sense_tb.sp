* Awakey sense latch testbench

.param vin=50m

VDD vdd 0 {vdd}
VREF vref 0 {vdd/4}
VSEL sel 0 {vdd}

* fire every 5 ns, bitline alternating below and above VREF
VSAE sae 0 pulse(0 {vdd} 1n 0.2n 0.2n 2n 5n)
VDIFF src vref pwl(0 {-vin} 4n {-vin} 4.2n {vin} 9n {vin} 9.2n {-vin} 14n {-vin} 14.2n {vin} 19n {vin} 19.2n {-vin})

* drive SA through the mux from a bitline that the keeper and cell hold at 650 ohm
RBL src bl 650
CBL bl 0 130f $ bitline wire and cell estimate
XCOL vdd 0 bl 0 0 0 sel 0 0 0 0 0 0 0 0 0 0 il0 il1 il2 il3 sa awakey_column
XDUT vdd 0 sa vref sae dout awakey_sense
CDOUT dout 0 50f $ pin estimate

* bisect the offset on a second latch with its own bitline
VOS sos vref 0
ROS sos blos 650
COS blos 0 130f $ bitline wire and cell estimate
XCOLOS vdd 0 blos 0 0 0 sel 0 0 0 0 0 0 0 0 0 0 ilos0 ilos1 ilos2 ilos3 saos awakey_column
XOS vdd 0 saos vref sae dos awakey_sense
CDOS dos 0 50f $ pin estimate

.control
set num_threads=1
echo "running five decisions of 50 mV"
tran 10p 25n 0 10p
let half = v(vdd)[0]/2
meas tran tsae1 when v(sae)=$&half rise=2
meas tran tsae2 when v(sae)=$&half rise=3
meas tran tsae3 when v(sae)=$&half rise=4
meas tran tsae4 when v(sae)=$&half rise=5
meas tran trise1 when v(dout)=$&half rise=1 td=$&tsae1
meas tran tfall1 when v(dout)=$&half fall=1 td=$&tsae2
meas tran trise2 when v(dout)=$&half rise=1 td=$&tsae3
meas tran tfall2 when v(dout)=$&half fall=1 td=$&tsae4
let sense_rise_ns = 1e9*max(trise1 - tsae1, trise2 - tsae3)
let sense_fall_ns = 1e9*max(tfall1 - tsae2, tfall2 - tsae4)
let sense_ns = max(sense_rise_ns, sense_fall_ns)
echo "sense_rise_ns = $&sense_rise_ns"
echo "sense_fall_ns = $&sense_fall_ns"
echo "sense_ns = $&sense_ns"

* bisect the offset, kept in variables because each run starts a new plot
echo "bisecting the input offset"
set low = -0.04
set high = 0.04
set failed = 0
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vos dc = $middle
  tran 10p 3n 0 10p
  let decision = -1
  meas tran decision find v(dos) at=2.9n
  let vdd_now = v(vdd)[0]
  if decision < -0.5
    set failed = 1
  else
    if decision > 0.8*vdd_now
      set high = "$middle"
    else
      if decision < 0.2*vdd_now
        set low = "$middle"
      else
        * an undecided latch ends the search, but not in its first steps
        let width = ($high) - ($low)
        if width > 0.01
          set failed = 1
        end
        set low = "$middle"
        set high = "$middle"
      end
    end
  end
end
if $high > 0.0399
  set failed = 1
end
if $low < -0.0399
  set failed = 1
end
if $failed = 0
  let offset_mv = 1000*($low + $high)/2
  echo "offset_mv = $&offset_mv"
else
  echo "error: a bisection step gave no clean decision or the offset lies outside 40 mV, so no offset is printed"
end
.endc

.end
