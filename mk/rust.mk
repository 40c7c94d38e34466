# Unit and property tests of every crate (GDS read-back with gds21, netlist reader, rule-checker
# cases in tests/cases/, LEF writer and pin check).
.PHONY: cargo-test
TEST_TARGETS += cargo-test
EXPECT += rust/cargo-test
cargo-test:
	@mkdir -p $(BUILD)/reports
	@if flow/stagetime.sh "cargo test" cargo test --release --workspace -q > $(BUILD)/reports/cargo-test.log 2>&1; then \
	  flow/result.sh rust cargo-test pass $(BUILD)/reports/cargo-test.log; \
	else flow/result.sh rust cargo-test fail $(BUILD)/reports/cargo-test.log; fi; \
	grep -h "^test result" $(BUILD)/reports/cargo-test.log | awk '{p+=$$4; f+=$$6} END {print "cargo test: " p " passed, " f " failed (unit tests)"}'
