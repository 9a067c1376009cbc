* SUPPLIES AND REFERENCES
* The decks of the whole core ramp their supplies up from 0 V over the first microsecond, since an operating
* point with every switched capacitor plate floating does not converge at every corner. The references, the bias
* current and the inputs ramp with VDD, since a pin held above an unpowered VDD forward-biases the switches' well
* junctions. The deck that includes this file gives VDD and the inputs their own ramps.
vvddd vddd 0 pwl(0 0 1u {vddd})
vvrefp vrefp_source 0 pwl(0 0 1u 2.15)
rrefp vrefp_source vrefp 10
vvrefn vrefn_source 0 pwl(0 0 1u 1.15)
rrefn vrefn_source vrefn 10
vvcm vcm_source 0 pwl(0 0 1u 1.65)
rcm vcm_source vcm 10
iibias 0 ibias pwl(0 0 1u 10u)
ribias ibias 0 10meg
