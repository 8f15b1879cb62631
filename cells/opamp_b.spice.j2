{%- set topo = "b" -%}
{%- include "cells/opamp.spice.j2" -%}
