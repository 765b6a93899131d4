# rtl: `synth -top idl_ctrl` found no module after `read_slang rtl/*.sv`

**Seen.** `yosys -p "read_slang rtl/*.sv; synth -top idl_ctrl"` (Yosys 0.69, its built-in slang
front end): `Build succeeded: 0 errors, 0 warnings`, then `ERROR: Module 'idl_ctrl' not found!`;
`ls` after read_slang listed two modules, idl_ctrl_cosim and idl_integral_cosim.

**Cause.** Without a named top, slang elaborates every module that nothing instantiates (here the
two d_cosim wrappers) and read_slang flattens what they instantiate into them, so idl_ctrl is
never a module of its own.

**Fix.** `read_slang --top idl_ctrl rtl/*.sv; synth -top idl_ctrl` (make logic-synth): 0 errors,
0 warnings, no latch. The wrappers stay in rtl/ beside the blocks they wrap.
