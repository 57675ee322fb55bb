* pin charge of $cell at $corner, $pin driven, a second simulation beside the capacitance deck
.lib "$models" tt
.include "$netlist"
.temp $temp

VVPWR VPWR 0 $vdd
VVGND VGND 0 0
VVPB VPB VPWR 0
VVNB VNB VGND 0

* one rise and one fall of the pin, each followed by a window long enough for the cell to settle
VIN $pin 0 PWL(0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0)
$held

X1 $ports $subckt
CLOAD $output 0 $load

.control
tran $step $stop
meas tran qrise_c0 integ i(VIN) from=$rise_start to=$rise_window
meas tran qfall_c0 integ i(VIN) from=$fall_start to=$fall_window
.endc
.end
