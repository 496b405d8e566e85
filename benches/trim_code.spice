* TRIM pins at the code given by the parameter code, from the supply vdd
vtr0 TRIM0 0 {vdd*(code-2*floor(code/2))}
vtr1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtr2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtr3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtr4 TRIM4 0 {vdd*floor(code/16)}
