Fusra range switch point testbench

.include $ROOT/benches/front.spice
.end
