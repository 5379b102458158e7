.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each note gives what failed, its cause and its fix.
