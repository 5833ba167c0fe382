* trim code fixture

* Ties TRIM[6:0] to the binary code trim_code at VCC level. Every bench runs at
* mid-scale, 64; a bench that sweeps the code uses alterparam and reset.
.param trim_code=64
VTRIM0 trim0 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
VTRIM1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
VTRIM2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
VTRIM3 trim3 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
VTRIM4 trim4 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
VTRIM5 trim5 0 {vdd*(floor(trim_code/32) - 2*floor(trim_code/64))}
VTRIM6 trim6 0 {vdd*(floor(trim_code/64) - 2*floor(trim_code/128))}
