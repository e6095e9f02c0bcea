settle measures, far end approaching each level from its own side
vfar far 0 pwl(0 0.2 25u 0.2 26u 1.49 30u 1.4999 45u 1.5 50u 1.5 51u 0.21 55u 0.2001 70u 0.2 75u 0.2)
ipd 0 npd 0
vpull_down npd 0 0
ipu 0 npu 0
vpull_up npu 0 0

.control
set num_threads=1
tran 10n 75u
* measures
.endc
.end
