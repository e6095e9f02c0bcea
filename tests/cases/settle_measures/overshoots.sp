settle measures, far end passing each level twice
* rise at 25 us: 1.0 mV over at 27 us, then 2.0 mV at 30 us; fall at 50 us: 2.5 mV under at 52 us, then 0.7 mV at 55 us
vfar far 0 pwl(0 0.2 25u 0.2 26u 1.5 27u 1.501 28u 1.5 30u 1.502 32u 1.5 50u 1.5 51u 0.2 52u 0.1975 53u 0.2 55u 0.1993 56u 0.2 75u 0.2)

* pull-down: -3 uA at 27 us and 1 uA at 30 us on the rise, 10 uA at 60 us on the fall
ipd 0 npd pwl(0 0 26.9u 0 27u -3u 27.2u -3u 27.3u 0 29.9u 0 30u 1u 30.2u 1u 30.3u 0 59.9u 0 60u 10u 60.2u 10u 60.3u 0)
vpull_down npd 0 0

* pull-up: 20 uA at 26 us on the rise, 0.5 uA at 55 us on the fall
ipu 0 npu pwl(0 0 25.9u 0 26u 20u 26.2u 20u 26.3u 0 54.9u 0 55u 0.5u 55.2u 0.5u 55.3u 0)
vpull_up npu 0 0

.control
set num_threads=1
tran 10n 75u
* measures
.endc
.end
