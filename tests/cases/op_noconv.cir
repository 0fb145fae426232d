* A deck whose operating point ngspice cannot find (tests/test_path.py): a
* diode fed from 1 V into 1 ohm beside a source that grows as exp(200 v) of
* its own node: gmin and source stepping both fail.
V1 a 0 1
D1 a b dnc
R1 b 0 1
B1 c 0 V=exp(200*v(c))
R2 c 0 1
.model dnc d
.control
op
print all
.endc
