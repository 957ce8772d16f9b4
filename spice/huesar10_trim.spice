* huesar10 trim code

* The trim bench chooses this code at tt and 27 C, as a production tester would, and every
* huesar10 testbench drives it on TRIM4..TRIM0 at every corner, as the chip's fuses would.
.param trim_code = 16
.param trim4 = {floor(trim_code/16)}
.param trim3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim0 = {trim_code - 2*floor(trim_code/2)}
