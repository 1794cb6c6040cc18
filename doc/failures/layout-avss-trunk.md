# AVSS drop in the edge trunks

The first AVSS mesh (met1 rails 2.5 um wide, a met2 strap in every column, met2 and met3 trunks 6 um wide fed at mid-height) gave a worst drop of 0.208 mV at 2 mA full scale, against 0.2 mV. Most of it was in the trunks, each of which carries 1 mA along half its height from the feed. The trunks now carry met4 as well, joined by via2 and via3 along their length, and are 8 um wide, which brings the worst drop to 0.154 mV.
