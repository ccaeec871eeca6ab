<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>AXSTIL PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <priority>0</priority>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# ----------------------------------------------------------------------
# axstil_library.lym    Registers the AXSTIL PCells in KLayout
# ----------------------------------------------------------------------

# KLAYOUT_PYTHONPATH must name the repository so that axstil imports, and
# KLAYOUT_PATH must hold this folder's parent.
import axstil.pcells

axstil.pcells.register()
</text>
</klayout-macro>
