* PRODUCTION TRIM CODE
.param trim_code=5
.param trim2={floor(trim_code/4)} trim1={floor(trim_code/2)-2*floor(trim_code/4)} trim0={trim_code-2*floor(trim_code/2)}
