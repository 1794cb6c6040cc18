# Unit matching judged on the schematic

The first unit bench built its VBN and VBC replicas from unit_source and unit_cascode instances. Those leaves have no layout of their own, so sign-off judged the unit_sigma row on the schematic only and failed it ("unit_source, unit_cascode has no layout yet"). The replicas are now kit devices of the same sizes, sixteen separate nfet_01v8 of W = 4 um, L = 4 um for VBN and one of W = 2 um, L = 1 um over a res_high_po shift for VBC, and the row is judged on the extracted array. A resize of the unit must be copied into the bench.
