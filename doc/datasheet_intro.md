DIALOOP is a second-order continuous-time sigma-delta modulator for the biopotential and audio channels of a wearable, on IHP SG13G2 with sg13_lv devices only. It samples at 2.56 MHz with OSR 64 for a 20 Hz to 20 kHz band and hands its one-bit stream to a sinc3 decimator by 32, whose 17-bit words come out at 80 kHz. Two active-RC integrators (rppd resistors, cap_cmim capacitors) feed a passive resistive sum, a StrongARM comparator with an SR latch closes the loop through a resistive NRZ DAC, and each OTA holds its output common mode by pulling its pMOS loads' n-well below VDD. Full scale, as a peak differential input, is 0.75 VDD.

## Supply and conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | 0 to 70 C |
| Clock | 2.56 MHz, sampled on the rising edge |
| Bias current | 2 uA sunk from ibias |
| Full scale | 0.75 VDD peak differential, input common mode VDD/2 |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | analog supply and ground |
| inp, inn | input | differential input, through Rin into the first integrator |
| clk | input | 2.56 MHz clock |
| ibias | input | bias current, 2 uA sunk by the chip's reference |
| bit | output | modulator bitstream, valid half a clock after the rising edge |

The decimator (`rtl/decimator.sv`) is clocked by the inverted modulator clock, so it takes each bit half a period after the comparator decides.

| Decimator pin | Direction | Function |
|---|---|---|
| clk | input | modulator clock, inverted at the top level |
| rst_n | input | reset, asynchronous and active low, released synchronously |
| bitstream | input | the modulator's bit, 1 for +1 and 0 for -1 |
| data[16:0] | output | sample at 80 kHz, two's complement, full scale exactly +/-32768 |
| valid | output | high for one clock with each new sample |
