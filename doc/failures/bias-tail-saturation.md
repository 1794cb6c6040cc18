# Op-amp tail out of saturation at the slow corner

The first bias op-amp used a pfet_01v8_lvt pair of W=1 L=4 in strong inversion, with W=2 L=2 tail and bias PMOS. In the ss_1v62_m40 run of the loop deck the pair needed a source-gate voltage of 1.01 V above VREF = 0.40 V, which left the tail M5 with 0.204 V across it against a Vdsat of 0.209 V, so the least saturation margin was -5 mV. The pair is now W=4 L=2 and the tail, bias diode and second-stage load are W=4 L=2, which gives the tail 288 mV of margin at that corner.
