* The trim logic's supply at its nominal 1.8 V, for configurations whose corners don't
* set it (the drawn core's). Their benches tie the trim pins low, so the trim is off.
.param vccd=1.8
