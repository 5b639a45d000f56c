two 1 Mohm resistors in place of the integrator, for the noise arithmetic
* Each pin returns to ground through 1 Mohm, as the bench's source does, and nout is the
* differential node voltage. Seen from iin, between inp and inn, the pair is 2 Mohm.
Rsp inp 0 1meg
Rsn inn 0 1meg
Iin inn inp dc 0 ac 1
Eout nout 0 inp inn 1
.temp 27
