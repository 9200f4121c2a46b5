# Logic RTL not read by the flow's own front end

The kit's OpenROAD flow reads the RTL with Yosys's `read_verilog -defer -sv` unless `SYNTH_HDL_FRONTEND=slang` is set. That front end stopped at the first file, `igura_pkg.sv`, on `return` inside `clamp_code`. `sequencer.sv` had a `return` in `following`, and `igura_logic.sv` and `lms.sv` imported the package inside the module, which that front end does not take either.

## Fix

The functions assign their result to the function's name, and `igura_logic.sv` names the package's items in full (`igura_pkg::MID_SCALE`, `igura_pkg::clamp_code`) instead of importing them. A file-scope `import igura_pkg::*;` was tried on a scratch copy of `lms.sv` and made Yosys 0.69 stop on an internal assertion (`wire != nullptr` in `simplify.cc`) while elaborating `lms`, so full names are the form that works.

With the scratch copy of `lms.sv` in full names, `yosys -p "read_verilog -defer -sv FILES; hierarchy -top igura_logic; synth -top igura_logic; stat"` synthesized the whole logic (17053 cells, 2026-12-21). `read_slang FILES --top igura_logic` reads the committed files. The flow run itself is the test of this fix.
