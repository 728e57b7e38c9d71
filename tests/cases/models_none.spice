* header for benches whose cell holds no device
.temp 25
