* PRODUCTION TRIM CODE WITH THE UNDERDRIVE ON
* With RA high the first code that writes the far cell at mean less 3 sigma at slow is 2, and the
* guard step stays five codes.
.param trim_code=7
.param trim2={floor(trim_code/4)} trim1={floor(trim_code/2)-2*floor(trim_code/4)} trim0={trim_code-2*floor(trim_code/2)}
