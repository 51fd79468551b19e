from rowguard.cli import main

raise SystemExit(main())
