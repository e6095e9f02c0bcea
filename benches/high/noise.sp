output noise at the far end, 1 Hz to 1 MHz, input at vdd - 0.85 V, upper channel
.include spice/column_buffer_high.spice
.include benches/high/channel.spice

vdac dac 0 dc {vdd - 0.85} ac 1

xdut in out iref vdd vss column_buffer_high
xload out far ladder

* lone rppd of Rz's size (two 0.5u by 45u in series), to check that the kit's poly resistor is noisy
xresistor resistor 0 0 rppd w=0.5u l=90u m=1 b=0
xresistor_dc probe 0 0 rppd w=0.5u l=90u m=1 b=0
iprobe 0 probe 1u
rideal ideal 0 50k

.control
set num_threads=1
noise v(far) vdac dec 20 1 1meg
setplot noise2
let output_uvrms = onoise_total*1e6
let input_uvrms = inoise_total*1e6
echo "output_uvrms = $&output_uvrms"
echo "input_uvrms = $&input_uvrms"

* rppd noise against an ideal resistor of the same value
op
let resistance = v(probe)/1u
let rz_kohm = resistance/1e3
echo "rz_kohm = $&rz_kohm"
alter rideal resistance
noise v(resistor) vdac dec 10 1k 100k
noise v(ideal) vdac dec 10 1k 100k
let rppd_noise_ratio = noise3.onoise_spectrum[10]/noise5.onoise_spectrum[10]
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
