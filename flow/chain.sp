$title
.lib "$models/cornerMOSlv.lib" $corner
.include "$stdcells"
.temp $temperature

Vdd vdd 0 $supply

* Clock or data into the chain through a kit buffer
Vsource source_in 0 PWL($source)
Xsource n0 source_in vdd 0 $driver

* Data of a launching register, through a kit buffer
Vdata data_in 0 PWL($data)
Xdata data data_in vdd 0 $driver

$stages

.control
set num_threads=1
tran 1p $stop
$measures
.endc
.end
