# Kit-derived row template and the KLayout check pipeline (DRC, LVS, XOR, damaged copies).
KL := flow/klayout
ROW_TOML := tech/sg13g2_row.toml

# ---------------------------------------------------------------- row template
.PHONY: row-template template-check
row-template:
	$(PYTHON_EXE) $(KL)/measure_row.py $(ROW_TOML)

TEST_TARGETS += template-check
template-check:
	@mkdir -p $(BUILD)/template
	@flow/stagetime.sh template $(PYTHON_EXE) $(KL)/measure_row.py $(BUILD)/template/sg13g2_row.toml 2> $(BUILD)/template/measure.log; \
	if diff -u $(ROW_TOML) $(BUILD)/template/sg13g2_row.toml > $(BUILD)/template/diff.txt; then \
	  flow/result.sh template sg13g2_row pass $(BUILD)/template/diff.txt; \
	else flow/result.sh template sg13g2_row fail $(BUILD)/template/diff.txt; echo "template-check: $(ROW_TOML) differs from the kit measurement, see $(BUILD)/template/diff.txt"; fi
