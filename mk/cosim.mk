COSIM_DIR  := build/cosim
COSIM_LIB  := $(COSIM_DIR)/ldo_ctrl_cosim.so
COSIM_RTL  := rtl/ldo_icg.sv rtl/ldo_flag_catch.sv rtl/ldo_ctrl.sv rtl/ldo_ctrl_cosim.v
COSIM_SHIM := $(COSIM_DIR)/shim/src
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

# HOME and TMPDIR point inside build/ so that the tools write nowhere else
COSIM_ENV := HOME=$(CURDIR)/$(COSIM_DIR)/home TMPDIR=$(CURDIR)/$(COSIM_DIR)/tmp \
             OBJCACHE= MAKEFLAGS= MFLAGS=

.PHONY: cosim
cosim: $(COSIM_LIB)

# patched shim
# The stock verilator_shim.cpp reads output bits with (1 << i), which is wrong
# above bit 31 and does not compile for ports wider than 64 bits, and dout is
# 65 bits wide. A copy with a word-safe bit read is placed ahead of the stock
# one in the sourcepath that vlnggen searches. The path is relative (vlnggen
# runs in $(COSIM_DIR)): ngspice lowers the case of an absolute path read from
# .spiceinit, so a checkout whose path holds capitals fell back to the stock
# shim (doc/failures.md).
define COSIM_BIT
template <typename T> static inline unsigned cosim_bit(const T &value, int bit) { return (unsigned)((value >> bit) & 1u); }
template <std::size_t N> static inline unsigned cosim_bit(const VlWide<N> &value, int bit) { return (value[bit / VL_EDATASIZE] >> (bit % VL_EDATASIZE)) & 1u; }
endef
export COSIM_BIT

# ngspice exits 0 when vlnggen fails, so the library itself is checked
$(COSIM_LIB): $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/home $(COSIM_DIR)/tmp $(COSIM_SHIM)
	test -f $(NGSPICE_SRC)/verilator_shim.cpp
	ln -s $(NGSPICE_SRC)/ngspice $(COSIM_SHIM)/ngspice
	cp $(NGSPICE_SRC)/verilator_main.cpp $(COSIM_SHIM)/
	sed -e 's/VL_DATA(size, name, msb, lsb)/VL_DATA(size, name, msb, lsb, ...)/' \
	    -e 's/topp->name & (1 << i)/cosim_bit(topp->name, i)/' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_SHIM)/verilator_shim.cpp.body
	grep -q 'cosim_bit(topp->name, i)' $(COSIM_SHIM)/verilator_shim.cpp.body
	! grep -q '(1 << i)' $(COSIM_SHIM)/verilator_shim.cpp.body
	awk '{ print } /^#include "Vlng.h"/ { print ENVIRON["COSIM_BIT"] }' \
	    $(COSIM_SHIM)/verilator_shim.cpp.body > $(COSIM_SHIM)/verilator_shim.cpp
	echo 'set sourcepath = ( ./shim $$sourcepath )' > $(COSIM_DIR)/.spiceinit

	cd $(COSIM_DIR) && $(COSIM_ENV) ngspice vlnggen -- \
	  --top-module ldo_ctrl_cosim -Wno-fatal --build-jobs 2 \
	  $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 \
	  || { tail -n 40 vlnggen.log; exit 1; }
	test -s $@ || { tail -n 40 $(COSIM_DIR)/vlnggen.log; exit 1; }
	grep -q ' \.\./shim/src/verilator_shim\.cpp' $(COSIM_DIR)/vlnggen.log
	! grep -q '$(NGSPICE_SRC)/verilator_shim\.cpp' $(COSIM_DIR)/vlnggen.log
