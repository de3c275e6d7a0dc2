# cp: bottom-plate estimates on the top plates

## 1. What was seen

The pump's three bottom-plate estimates sat on the top plates of their MIMs. In
cap_mim_m3_1 the first terminal is the top plate (capm, metal 4) and the second the bottom
plate (metal 3), which couples to the substrate. Cmid_bp loaded mid and Cdum_bp loaded
dummy, although XCmid and XCdum have their bottom plates on vss. Cc_bp loaded o2, although
XCc has its bottom plate on dummy.

## 2. Cause and fix

The estimates were placed beside the first terminal of each MIM. Cmid_bp and Cdum_bp were
removed, because a bottom plate on vss loads no node. Cc_bp (50 fF, 10% of XCc) now sits
from dummy to vss.

bench/cp.sp at tt, schematic, run once before and once after the change with
bench/run_deck.py: the mismatch, current law and leakage figures did not change. The
charge per aligned cycle moved from -0.1116 to -0.1110 fC at 1.0 V, from -0.0035 to
-0.0036 fC at 1.2 V and from 0.0715 to 0.0714 fC at 1.4 V, and its change between the
last two windows from 2.8 to 2.3 aC. The records of make dr5 and the loop bench were not
run again.
