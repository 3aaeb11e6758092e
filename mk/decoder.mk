# MODE DECODER
DECODER_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Yosys is run with TMPDIR=/tmp because abc can hang under a long TMPDIR.
build/mode_decoder.spice: rtl/mode_decoder.sv scripts/synth_decoder.ys scripts/decoder_spice.py $(DECODER_LIBERTY) $(DECODER_CELLS)
	mkdir -p build
	ln -sf $(DECODER_LIBERTY) build/sg13g2_stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/mode_decoder.yosys.log scripts/synth_decoder.ys
	python3 scripts/decoder_spice.py build/mode_decoder.json $(DECODER_CELLS) $@
