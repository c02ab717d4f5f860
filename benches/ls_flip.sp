* Ludref level shifter alone: flip at the lowest VDDD

* supplies, with VDDD at its lower end
VDD vdd 0 {vdd}
VDDD vddd 0 1.08

* IN high from 0.5 us to 1.5 us, 2 ns edges
VIN in 0 PWL(0 0 0.5u 0 0.502u 1.08 1.5u 1.08 1.502u 0)

* the EN shifter (pull-up on) and a trim shifter (pull-up off), each driving
* 100 fF of trim-tree gates on both outputs
XEN in en_out en_outb vddd vdd 0 0 ludref_ls
XTRIM in trim_out trim_outb vddd vdd 0 vdd ludref_ls
CEN1 en_out 0 100f
CEN2 en_outb 0 100f
CTRIM1 trim_out 0 100f
CTRIM2 trim_outb 0 100f

* 10 % and 90 % of VDD, for the measures
BLOW low 0 V = 0.1 * V(vdd)
BHIGH high 0 V = 0.9 * V(vdd)

.control
tran 0.5n 2u 0 1n
meas tran in_rise when v(in)=0.54 rise=1
meas tran in_fall when v(in)=0.54 fall=1
meas tran en_out_up when v(en_out)=v(high) rise=1
meas tran en_outb_down when v(en_outb)=v(low) fall=1
meas tran en_out_down when v(en_out)=v(low) fall=1
meas tran en_outb_up when v(en_outb)=v(high) rise=1
meas tran trim_out_up when v(trim_out)=v(high) rise=1
meas tran trim_outb_down when v(trim_outb)=v(low) fall=1
meas tran trim_out_down when v(trim_out)=v(low) fall=1
meas tran trim_outb_up when v(trim_outb)=v(high) rise=1

* delays from IN at half VDDD to each output within 10 % of its rail
let rise_en_ns = (max(en_out_up, en_outb_down) - in_rise) * 1e9
let fall_en_ns = (max(en_out_down, en_outb_up) - in_fall) * 1e9
let rise_trim_ns = (max(trim_out_up, trim_outb_down) - in_rise) * 1e9
let fall_trim_ns = (max(trim_out_down, trim_outb_up) - in_fall) * 1e9
let delay_ns = max(max(rise_en_ns, fall_en_ns), max(rise_trim_ns, fall_trim_ns))
echo "rise_en_ns = $&rise_en_ns"
echo "fall_en_ns = $&fall_en_ns"
echo "rise_trim_ns = $&rise_trim_ns"
echo "fall_trim_ns = $&fall_trim_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
