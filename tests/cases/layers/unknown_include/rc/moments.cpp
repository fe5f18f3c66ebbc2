#include "tools/table.h"
