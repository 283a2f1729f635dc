# Channel: open coil path in the far-field coupling

A 4.5-turn version of `python3 channel/coils.py` gave aggressor couplings that turned positive beyond 900 um instead of falling as 1/R^3. Its terminals sat on opposite corners, so the open current path added a partial mutual inductance that falls only as 1/R. The spiral now has whole turns and a feed that brings the inner terminal beside the outer one, which closes the loop.
