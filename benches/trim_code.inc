* PRODUCTION TRIM CODE
* The first code that writes at slow is 0, and the guard step is five codes, the fewest that add
* 50 mV of write margin at slow from every code where they fit.
.param trim_code=5
.param trim2={floor(trim_code/4)} trim1={floor(trim_code/2)-2*floor(trim_code/4)} trim0={trim_code-2*floor(trim_code/2)}
