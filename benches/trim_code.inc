* PRODUCTION TRIM CODE
* The first code that writes at slow is 0, and the guard is two codes.
.param trim_code=2
.param trim2={floor(trim_code/4)} trim1={floor(trim_code/2)-2*floor(trim_code/4)} trim0={trim_code-2*floor(trim_code/2)}
