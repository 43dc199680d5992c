* Measurement of the icmfb bench: the summing nodes' mean less VCM at the end of the second integrating phi2
.control
set num_threads=1
save v(xana.xint.sump) v(xana.xint.sumn) v(xana.vcm)
run
* End of the second integrating phi2: the clock's falling edge at 4.751 us, less 10 ns
let vm = (v(xana.xint.sump) + v(xana.xint.sumn)) / 2 - v(xana.vcm)
meas tran vm_end find vm at=4.74u
let offset_mv = vm_end * 1000
echo "offset_mv = $&offset_mv"
.endc
