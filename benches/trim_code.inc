* PRODUCTION TRIM CODE
* The code that the controller picks on the model at slow, 1.08 V, -40 C. The first passing code
* there is 0, and the guard step adds one code.
.param trim_code=1
.param trim2={floor(trim_code/4)} trim1={floor(trim_code/2)-2*floor(trim_code/4)} trim0={trim_code-2*floor(trim_code/2)}
