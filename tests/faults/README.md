# Fault patches

Each patch here plants one deliberate test bug in a copy of the project and has a `[[fault]]` entry in `signoff/ohmic_amp.toml`. There are none yet.
