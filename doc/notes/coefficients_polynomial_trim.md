# Trimmed NTF denominator

The first test of the loop polynomials failed because the NTF denominator for a1 = 4 and a2 = 2 came back as [1] instead of [1, 0, 0]. numpy's polyadd drops trailing zero coefficients, so the result had a different length from the target. The loop polynomials are now padded to three coefficients before they are added or compared.
