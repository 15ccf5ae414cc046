LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
COSIM_DIR := $(LOGIC_ROOT)/build/cosim
COSIM_LIB := $(COSIM_DIR)/leoslope_cosim.so
COSIM_SOURCES := $(LOGIC_ROOT)/rtl/leoslope_cosim.sv $(LOGIC_ROOT)/rtl/leoslope_seq.sv \
	$(LOGIC_ROOT)/rtl/sg13g2_lgcp_1.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its output after the first source that ends in .v and skips
# .sv names, so the wrapper is linked in as leoslope_cosim.v. The script exits
# with status 0 even when Verilator fails, so the recipe tests for the library.
$(COSIM_LIB): $(COSIM_SOURCES) $(LOGIC_ROOT)/mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(LOGIC_ROOT)/rtl/leoslope_cosim.sv $(COSIM_DIR)/leoslope_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module leoslope_cosim \
		leoslope_cosim.v $(filter-out %/leoslope_cosim.sv,$(COSIM_SOURCES)) < /dev/null
	test -f $@
