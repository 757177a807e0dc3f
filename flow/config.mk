# One design a module: the Makefile's synth target passes MODULE and SOURCES (absolute paths).
export DESIGN_NAME = $(MODULE)
export DESIGN_NICKNAME = $(MODULE)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SOURCES)
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SYNTHESIS
