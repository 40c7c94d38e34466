# The open-list check's own cases: a scope of one built flop, one flop not built yet, one block and one
# corner; flow/gate_cases.sh writes the results that prove the built ones.
[corner.tt]
model = "mos_tt"
vdd_v = 1.2
temp_c = 25
liberty = "typ_demo"

[flow]
characterised = ["tt"]
block_sta = ["tt"]
block_flop = "evf_demo_1"

[scope.proof]
cell = ["layout/{cell}"]
flop = ["postlayout/{cell}-{corner}"]
block = ["designs/flow_{block}_{flop}"]
corner = ["liberty-check/read-{liberty}"]

[[scope.cells]]
families = ["demo"]
drives = [1]
kind = "flop"
release = 1
[[scope.cells]]
families = ["next"]
drives = [1]
kind = "flop"
release = 2

[[scope.blocks]]
name = "demo"
release = 1
extra = []

[[scope.corners]]
name = "tt"
release = 1

# the gate's wall time on 2 cores (open-gate-time cases of flow/gate_cases.sh)
[limit]
gate_wall_2core_s = 1800
