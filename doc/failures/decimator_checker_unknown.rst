Known outputs counted as unknown by the checker
===============================================

The decimator's reference checker first tested its inputs for x and z with one $isunknown on a
concatenation of all seven outputs. Run against copies of the decimator with planted slips (the
difference's sign reversed, the LFSR shifted once a period), the reset test reported thousands of
unknown outputs, while a dump at the same times showed every bit known. In Icarus 13 the
concatenation's test went wrong once a failure message had formatted those outputs, so one real
failure turned into a count of unknowns that would have read as a reset fault. The checker now
calls $isunknown on each output alone, and the same copies gave failures and no unknowns.
