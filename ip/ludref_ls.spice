* Ludref level shifter, VDDD to VDD

* PUB is the gate of the weak pull-up on LATCHB, the OUTB side of the latch.
* Tie it to VSS on the EN shifter, so that this shifter powers up OFF and
* falls back to OFF when VDDD is lost. Tie it to VDD on the five trim
* shifters, which then draw no static current in either state.
.subckt ludref_ls IN OUT OUTB VDDD VDD VSS PUB

* Invert IN on VDDD
* 0.7/0.6 is enough for the one gate on INB
XMN_INV INB IN VSS VSS sg13_hv_nmos w=0.7u l=0.6u
* 1.5/0.5, twice the NMOS, because the thick-oxide PMOS is weak at VDDD 1.08 V
XMP_INV INB IN VDDD VDDD sg13_hv_pmos w=1.5u l=0.5u

* Pull the latch down from the VDDD domain
* 6/0.6 still flips the latch with VDDD down to 0.83 V at ss, -40 C and
* VDD 3.6 V, as the 2/0.45 device did. At 0.6 um a 2 um device sinks 27 %
* less at VDDD 1.08 V, and 4 um, which restores that current, stops at 0.84 V.
XMN_SET LATCHB IN VSS VSS sg13_hv_nmos w=6u l=0.6u
* same as XMN_SET, so both edges have the same margin
XMN_RESET LATCH INB VSS VSS sg13_hv_nmos w=6u l=0.6u

* Hold the state with cross-coupled loads
* 0.3/4 keeps the load weak against a pull-down with little overdrive
XMP_LOADB LATCHB LATCH VDD VDD sg13_hv_pmos w=0.3u l=4u
* equal to XMP_LOADB, so the trim shifters stay symmetric
XMP_LOAD LATCH LATCHB VDD VDD sg13_hv_pmos w=0.3u l=4u

* Preset OFF at power-up
* 4 x 4 um (25 fF) lifts LATCHB to about 80 % of a VDD ramp before any device
* conducts. The bottom plate goes to VDD to keep its substrate load off the latch.
XC_UP LATCHB VDD cap_cmim w=4u l=4u
* 0.3/2 is enough, as it only has to win once LATCHB is high and XMP_LOAD is off
XMN_HOLD LATCH LATCHB VSS VSS sg13_hv_nmos w=0.3u l=2u

* Pull LATCHB weakly to VDD
* One 0.3/100 device holds the EN shifter's ON current to a few hundred nA,
* small beside the 30 uA that the reference draws while enabled. It is one
* device rather than a stack of short ones: the joints of a stack float on
* the trim shifters, whose pull-up is off, and they stopped the operating
* point of the whole reference from converging at fast_hot.
XMP_WEAK LATCHB PUB VDD VDD sg13_hv_pmos w=0.3u l=100u

* Drive the outputs
* 1.2/0.6 switches 100 fF of trim-tree gates in a few ns, as 1/0.45 did
XMN_OUT OUT LATCHB VSS VSS sg13_hv_nmos w=1.2u l=0.6u
* 2.5/0.5, twice the NMOS for a similar rise and fall
XMP_OUT OUT LATCHB VDD VDD sg13_hv_pmos w=2.5u l=0.5u
* same as XMN_OUT
XMN_OUTB OUTB LATCH VSS VSS sg13_hv_nmos w=1.2u l=0.6u
* same as XMP_OUT
XMP_OUTB OUTB LATCH VDD VDD sg13_hv_pmos w=2.5u l=0.5u

.ends ludref_ls
