supply rejection of the whole ladder at the default code
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 dc {vdd} ac 1
Vin src 0 dc {vcm}

.control
set num_threads=1
ac dec 50 1k 10meg
let psr_out = db(v(out)/v(vdd))
let psr_n2 = db(v(xdut.n2)/v(vdd))
wrdata supply_rejection.txt psr_out psr_n2

* FIGURES AT 1 AND 2 MHZ
meas ac psr_out_1m find psr_out at=1meg > /dev/null
meas ac psr_n2_1m find psr_n2 at=1meg > /dev/null
meas ac psr_out_2m find psr_out at=2meg > /dev/null
meas ac psr_n2_2m find psr_n2 at=2meg > /dev/null
let psr_out_1m_db = psr_out_1m
let psr_n2_1m_db = psr_n2_1m
let psr_out_2m_db = psr_out_2m
let psr_n2_2m_db = psr_n2_2m
let out_over_n2_1m_db = psr_out_1m - psr_n2_1m
let out_over_n2_2m_db = psr_out_2m - psr_n2_2m
echo "psr_out_1m_db = $&psr_out_1m_db"
echo "psr_n2_1m_db = $&psr_n2_1m_db"
echo "psr_out_2m_db = $&psr_out_2m_db"
echo "psr_n2_2m_db = $&psr_n2_2m_db"
echo "out_over_n2_1m_db = $&out_over_n2_1m_db"
echo "out_over_n2_2m_db = $&out_over_n2_2m_db"
.endc
.end
