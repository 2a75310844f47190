# Dark correction, attempt 3

The symmetrical Gm1 with its vint sink and diode at 2u/16u, the other NMOS pair at 2u/8u and the PMOS pair at
1u/8u, drawn, with every block extracted (CI run of commit 64b796f). The dark correction was 0.11, 0.09 and
0.45 uA at slow, tt and fast, and the signal-strength error 6.6, 9.0 and 8.9%, both met. The residual offset
over 30 fixed-seed samples at tt then spanned -2.88 to 6.04 uA at three sigma against 5 uA, a row met before:
Gm1's mirrors left 1.2 uA of systematic offset at the 50 uA mean, and a shift that removes it raises the dark
correction by the same current. The first Gm1 was restored.
