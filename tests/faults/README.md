# Fault patches

Each patch here plants one deliberate test bug in a copy of the project and has a `[[fault]]` entry in `signoff/ohmic_amp.toml`.

| Patch | Deliberate bug | Must fail |
|---|---|---|
| `no_startup.patch` | removes the start-up device MS from the schematic and the layout of `ohmic_pair` | `spec:startup_time` |

