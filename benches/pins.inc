* Range and trim pins driven directly, with trim_code from benches/trim.inc
.param range_bit = {range_mhz < 2 ? 1 : 0}
vselbit selbit 0 dc {range_bit}
vparkbit parkbit 0 dc {1 - range_bit}
vtrimbit0 trimbit0 0 dc {trim_code - 2 * floor(trim_code / 2)}
vtrimbit1 trimbit1 0 dc {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
vtrimbit2 trimbit2 0 dc {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
vtrimbit3 trimbit3 0 dc {floor(trim_code / 8)}

.include benches/drivers.inc
