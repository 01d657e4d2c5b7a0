<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>GlideRamp PFAL library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Register the GlideRamp library
import os
import sys

root = os.environ.get("GLIDERAMP_ROOT", "")
if root and root not in sys.path:
    sys.path.insert(0, root)

from glideramp.library import register

register()
</text>
</klayout-macro>
