Project root in the flow configuration
======================================

The first run of the stock flow stopped at once because no rule made
``/opt/orfs/flow/platforms/rtl/clasp_sar.sv``.

Cause
  flow/config.mk found the project's root with ``?=``, which make expands late. By then the flow
  had included the platform's configuration, so ``$(lastword $(MAKEFILE_LIST))`` named that file and
  the root pointed into the flow's platform folder.

Fix
  The root is expanded at once (``:=``) while flow/config.mk is the last file read, unless
  ``CLASP_ROOT`` is already given. clasp/sar_flow.py passes ``CLASP_ROOT`` on the command line.
