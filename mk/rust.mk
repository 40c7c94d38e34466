# Unit and property tests of every crate (GDS read-back with gds21, netlist reader, rule-checker
# cases in tests/cases/, LEF writer and pin check).
.PHONY: cargo-test
TEST_TARGETS += cargo-test
EXPECT += rust/cargo-test
# Debug profile (overflow checks on): every test finishes in under a second either way, and building the
# test binaries in release took 330 CPU s of the 2-core gate against 177 s in debug, dependencies included.
# The gate builds them once from nothing: without debug info and incremental state (which only a rebuild
# reads), 215 CPU s against 278 s (Debian's cargo, 2 cores, the same load on both).
cargo-test:
	@mkdir -p $(BUILD)/reports
	@if CARGO_PROFILE_DEV_DEBUG=false CARGO_PROFILE_DEV_INCREMENTAL=false \
	  flow/stagetime.sh "cargo test" cargo test --workspace -q > $(BUILD)/reports/cargo-test.log 2>&1; then \
	  flow/result.sh rust cargo-test pass $(BUILD)/reports/cargo-test.log; \
	else flow/result.sh rust cargo-test fail $(BUILD)/reports/cargo-test.log; fi; \
	grep -h "^test result" $(BUILD)/reports/cargo-test.log | awk '{p+=$$4; f+=$$6} END {print "cargo test: " p " passed, " f " failed (unit tests)"}'
