# Input pair out of saturation at the fast corner

With nfet_01v8 load devices the drains of the input pair sat one NMOS gate-source voltage above AVSS (0.70 V), while the pfet_01v8_lvt threshold fell to about 0.22 V at ff_1v98_85. The ff_1v98_85 run of the loop deck showed only 10 to 20 mV between Vds and Vdsat of the pair, whatever its width. The load mirror and the second-stage device (M3, M4, M6) are now nfet_01v8_lvt, which lowers the pair drains and gives the pair 136 mV of margin at ff_1v98_85 and 463 mV at ss_1v62_m40.
